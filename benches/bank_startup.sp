* ------------------------------------------------------------------------------
* bank_startup.sp
* Bias start-up of the bank after a supply and reference ramp
* ------------------------------------------------------------------------------

.include bank_taps.spice
.include bank_inputs.spice

* ---------------------------------------------------------------- ramps of 100 us
vdd    vdd  0    pwl(0 0 100u {vdd})
vss    vss  0    0
biref  vdd  iref i = 10n * (temper + 273.15) / 300.15 * min(time / 100u, 1)
vvcm   vcm  0    pwl(0 0 100u 0.28)
vsig   src  0    pwl(0 0 100u 0.28)

.save i(vtap_in_500) i(vtap_q_500) i(vtap_fb_500) i(vtap_i_500) i(vtap_pk_500) i(vtap_cmp_500)
+     i(vtap_in_1k) i(vtap_q_1k) i(vtap_fb_1k) i(vtap_i_1k) i(vtap_pk_1k) i(vtap_cmp_1k)
+     i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k) i(vtap_i_2k) i(vtap_pk_2k) i(vtap_cmp_2k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* every node starts at 0 V
tran 2u 6m 0 10u uic
wrdata bank_startup.txt i(vtap_in_500) i(vtap_q_500) i(vtap_fb_500) i(vtap_i_500) i(vtap_pk_500) i(vtap_cmp_500)
+ i(vtap_in_1k) i(vtap_q_1k) i(vtap_fb_1k) i(vtap_i_1k) i(vtap_pk_1k) i(vtap_cmp_1k)
+ i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k) i(vtap_i_2k) i(vtap_pk_2k) i(vtap_cmp_2k)
.endc

.end
