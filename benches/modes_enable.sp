* ------------------------------------------------------------------------------
* modes_enable.sp
* Settling of each channel turned on after a long off state
* ------------------------------------------------------------------------------

.include bank_dut.spice
.include mode_sources.spice

vsig   src  0  dc 0.28

* ---------------------------------------------------------------- modes
* Every channel off for 40 ms, bp and lp started at the rails as if they had
* drifted there, then on from 40 ms, 1 us edges.
ven     ven  0  pwl(0 0 40m 0 40.001m {vdd})
ren500  ven  en_500  1k
ren1k   ven  en_1k   1k
ren2k   ven  en_2k   1k
xmute500  mute_500 vdd  logic_level  level=0
xmute1k   mute_1k vdd   logic_level  level=0
xmute2k   mute_2k vdd   logic_level  level=0
xthr0     thr0 vdd      logic_level  level=0
xthr1     thr1 vdd      logic_level  level=1
xtrim500  trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 vdd  trim_code  code=128
xtrim1k   trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 vdd  trim_code  code=128
xtrim2k   trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 vdd  trim_code  code=128

.ic v(bp_500)=0 v(lp_500)={vdd} v(bp_1k)={vdd} v(lp_1k)=0 v(bp_2k)=0 v(lp_2k)={vdd}

.save v(env_500) v(env_1k) v(env_2k) v(bp_500) v(bp_1k) v(bp_2k) v(lp_500) v(lp_1k) v(lp_2k) v(vcm)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 30 periods of ch500 after the enable, and 10 ms more to judge its idle level
tran 20u 110m 0 200u
wrdata modes_enable.txt v(env_500) v(env_1k) v(env_2k) v(bp_500) v(bp_1k) v(bp_2k)
+ v(lp_500) v(lp_1k) v(lp_2k) v(vcm)
.endc

.end
