* ------------------------------------------------------------------------------
* modes_supply.sp
* Tap switches, comparator current and supply in each mode
* ------------------------------------------------------------------------------

.include bank_taps.spice
.include mode_sources.spice

vsig   src  0  dc 0.28

* ---------------------------------------------------------------- modes
* Every channel on to 2 ms, then ch500 alone, ch1k alone from 8 ms, ch2k
* alone from 14 ms and every channel off from 20 ms; each mode is read in
* its sixth millisecond, after chan_gate's soft start. Each enable edge takes
* 1 us.
ven500    ven_500  0  pwl(0 {vdd} 8m {vdd} 8.001m 0)
ven1k     ven_1k   0  pwl(0 {vdd} 2m {vdd} 2.001m 0 8m 0 8.001m {vdd} 14m {vdd} 14.001m 0)
ven2k     ven_2k   0  pwl(0 {vdd} 2m {vdd} 2.001m 0 14m 0 14.001m {vdd} 20m {vdd} 20.001m 0)
ren500    ven_500  en_500  1k
ren1k     ven_1k   en_1k   1k
ren2k     ven_2k   en_2k   1k
xmute500  mute_500 vdd  logic_level  level=0
xmute1k   mute_1k vdd   logic_level  level=0
xmute2k   mute_2k vdd   logic_level  level=0
xthr0     thr0 vdd      logic_level  level=0
xthr1     thr1 vdd      logic_level  level=1
xtrim500  trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 vdd  trim_code  code=128
xtrim1k   trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 vdd  trim_code  code=128
xtrim2k   trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 vdd  trim_code  code=128

* ---------------------------------------------------------------- switches shorted
* From 0.8 ms to 1.9 ms a 1 S conductance across each series switch of
* chan_gate, so each tap current is read with and without its switch.
bshort_in_500  tap_in_500  gate_in_500  i = v(tap_in_500, gate_in_500) * (time >= 0.8m) * (time < 1.9m)
bshort_q_500   tap_q_500   gate_q_500   i = v(tap_q_500, gate_q_500) * (time >= 0.8m) * (time < 1.9m)
bshort_fb_500  tap_fb_500  gate_fb_500  i = v(tap_fb_500, gate_fb_500) * (time >= 0.8m) * (time < 1.9m)
bshort_i_500   tap_i_500   gate_i_500   i = v(tap_i_500, gate_i_500) * (time >= 0.8m) * (time < 1.9m)
bshort_pk_500  tap_pk_500  gate_pk_500  i = v(tap_pk_500, gate_pk_500) * (time >= 0.8m) * (time < 1.9m)
bshort_cmp_500 tap_cmp_500 gate_cmp_500 i = v(tap_cmp_500, gate_cmp_500) * (time >= 0.8m) * (time < 1.9m)
bshort_in_1k   tap_in_1k   gate_in_1k   i = v(tap_in_1k, gate_in_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_q_1k    tap_q_1k    gate_q_1k    i = v(tap_q_1k, gate_q_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_fb_1k   tap_fb_1k   gate_fb_1k   i = v(tap_fb_1k, gate_fb_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_i_1k    tap_i_1k    gate_i_1k    i = v(tap_i_1k, gate_i_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_pk_1k   tap_pk_1k   gate_pk_1k   i = v(tap_pk_1k, gate_pk_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_cmp_1k  tap_cmp_1k  gate_cmp_1k  i = v(tap_cmp_1k, gate_cmp_1k) * (time >= 0.8m) * (time < 1.9m)
bshort_in_2k   tap_in_2k   gate_in_2k   i = v(tap_in_2k, gate_in_2k) * (time >= 0.8m) * (time < 1.9m)
bshort_q_2k    tap_q_2k    gate_q_2k    i = v(tap_q_2k, gate_q_2k) * (time >= 0.8m) * (time < 1.9m)
bshort_fb_2k   tap_fb_2k   gate_fb_2k   i = v(tap_fb_2k, gate_fb_2k) * (time >= 0.8m) * (time < 1.9m)
bshort_i_2k    tap_i_2k    gate_i_2k    i = v(tap_i_2k, gate_i_2k) * (time >= 0.8m) * (time < 1.9m)
bshort_pk_2k   tap_pk_2k   gate_pk_2k   i = v(tap_pk_2k, gate_pk_2k) * (time >= 0.8m) * (time < 1.9m)
bshort_cmp_2k  tap_cmp_2k  gate_cmp_2k  i = v(tap_cmp_2k, gate_cmp_2k) * (time >= 0.8m) * (time < 1.9m)

.save i(vdd) i(vcmpdd500) i(vcmpdd1k) i(vcmpdd2k) i(vtap_in_500) i(vtap_q_500) i(vtap_fb_500)
+    i(vtap_i_500) i(vtap_pk_500) i(vtap_cmp_500) i(vtap_in_1k) i(vtap_q_1k) i(vtap_fb_1k)
+    i(vtap_i_1k) i(vtap_pk_1k) i(vtap_cmp_1k) i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k) i(vtap_i_2k)
+    i(vtap_pk_2k) i(vtap_cmp_2k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

tran 10u 26m 0 20u
wrdata modes_supply.txt i(vdd) i(vcmpdd500) i(vcmpdd1k) i(vcmpdd2k) i(vtap_in_500) i(vtap_q_500)
+ i(vtap_fb_500) i(vtap_i_500) i(vtap_pk_500) i(vtap_cmp_500) i(vtap_in_1k) i(vtap_q_1k)
+ i(vtap_fb_1k) i(vtap_i_1k) i(vtap_pk_1k) i(vtap_cmp_1k) i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k)
+ i(vtap_i_2k) i(vtap_pk_2k) i(vtap_cmp_2k)
.endc

.end
