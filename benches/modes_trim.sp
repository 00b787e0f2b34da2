* ------------------------------------------------------------------------------
* modes_trim.sp
* Trip of each comparator at both ends of its trim
* ------------------------------------------------------------------------------

.include bank_dut.spice
.include mode_sources.spice

vsig   src  0  dc 0.28

* ---------------------------------------------------------------- modes
* Every channel on and, from 50 us, muted, so threshold and hysteresis are
* off and OTA_IN's tap is open; trim code 0, then 255 from 4.4 ms. Mute rises
* after the operating point, which solves much faster with every tap on.
xen500    en_500 vdd    logic_level  level=1
xen1k     en_1k vdd     logic_level  level=1
xen2k     en_2k vdd     logic_level  level=1
vmute     dmute 0  pwl(0 0 50u 0 51u {vdd})
rmute500  dmute mute_500  1k
rmute1k   dmute mute_1k   1k
rmute2k   dmute mute_2k   1k
xthr0     thr0 vdd      logic_level  level=0
xthr1     thr1 vdd      logic_level  level=1
vcode     code  0  pwl(0 0 4.4m 0 4.401m {vdd})
xtrim500  trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 code  trim_word
xtrim1k   trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 code  trim_word
xtrim2k   trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 code  trim_word

* ---------------------------------------------------------------- env forcing
* Each hold tracks its env in the operating point and holds env's idle level
* from 0.2 ms, when env is forced to that level plus the common ramp. Code 0
* is ramped up and down about its trip, code 255 up and down about its own,
* at 100 mV/ms; the mean of the two crossings cancels the decision time.
vramp     ramp  0  pwl(0 0 0.2m 0 1.0m -0.16 2.7m 0.01 4.4m -0.16 7.6m 0.16 9.3m -0.01)
bhold500  0 hold_500  i = 1u * (v(env_500) - v(hold_500)) * (time < 0.2m)
bhold1k   0 hold_1k   i = 1u * (v(env_1k) - v(hold_1k)) * (time < 0.2m)
bhold2k   0 hold_2k   i = 1u * (v(env_2k) - v(hold_2k)) * (time < 0.2m)
chold500  hold_500 0  1p
chold1k   hold_1k 0   1p
chold2k   hold_2k 0   1p
bforce500 env_500 0   i = 1m * (v(env_500) - v(hold_500) - v(ramp)) * (time >= 0.2m)
bforce1k  env_1k 0    i = 1m * (v(env_1k) - v(hold_1k) - v(ramp)) * (time >= 0.2m)
bforce2k  env_2k 0    i = 1m * (v(env_2k) - v(hold_2k) - v(ramp)) * (time >= 0.2m)

.save v(env_500) v(env_1k) v(env_2k) v(hold_500) v(hold_1k) v(hold_2k)
+     v(cmp_500) v(cmp_1k) v(cmp_2k) v(vcm) v(vdd)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

tran 5u 9.3m 0 50u
wrdata modes_trim.txt v(env_500) v(env_1k) v(env_2k) v(hold_500) v(hold_1k) v(hold_2k)
+ v(cmp_500) v(cmp_1k) v(cmp_2k) v(vcm) v(vdd)
.endc

.end
