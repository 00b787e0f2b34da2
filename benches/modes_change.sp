* ------------------------------------------------------------------------------
* modes_change.sp
* ch500 turned off and on during its tone while ch2k listens
* ------------------------------------------------------------------------------

.include bank_dut.spice
.include mode_sources.spice

* 500 Hz, 100 mV peak from 1 ms
bsig   src  0  v = 0.28 + 0.1 * sin(2 * pi * 500 * (time - 1m)) * (time > 1m)

* ---------------------------------------------------------------- modes
* ch500 off at the crest of the tone's eleventh period (21.5 ms) and on
* again at the crest 10 ms later; ch2k on throughout, ch1k off.
ven500    ven_500  0  pwl(0 {vdd} 21.5m {vdd} 21.501m 0 31.5m 0 31.501m {vdd})
ren500    ven_500  en_500  1k
xen1k     en_1k vdd     logic_level  level=0
xen2k     en_2k vdd     logic_level  level=1
xmute500  mute_500 vdd  logic_level  level=0
xmute1k   mute_1k vdd   logic_level  level=0
xmute2k   mute_2k vdd   logic_level  level=0
xthr0     thr0 vdd      logic_level  level=0
xthr1     thr1 vdd      logic_level  level=1
xtrim500  trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 vdd  trim_code  code=128
xtrim1k   trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 vdd  trim_code  code=128
xtrim2k   trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 vdd  trim_code  code=128

.save v(env_2k) v(env_500) v(bp_500) v(vcm)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

tran 5u 42m 0 20u
wrdata modes_change.txt v(env_2k) v(env_500) v(bp_500) v(vcm)
.endc

.end
