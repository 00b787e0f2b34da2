* ------------------------------------------------------------------------------
* bank_overload.sp
* Tap currents of ch500 and ch2k under a 250 mV, 1 kHz tone
* ------------------------------------------------------------------------------

.include bank_taps.spice
.include bank_inputs.spice
.include sources.spice

* 20 periods of 250 mV peak from 1 ms
bsig   src  0  v = 0.28 + 0.25 * sin(2 * pi * 1k * (time - 1m)) * (time > 1m) * (time < 21m)

.save v(bp_1k) i(vtap_in_500) i(vtap_q_500) i(vtap_fb_500) i(vtap_i_500) i(vtap_pk_500)
.save i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k) i(vtap_i_2k) i(vtap_pk_2k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

tran 20u 21m
wrdata overload.txt v(bp_1k) i(vtap_in_500) i(vtap_q_500) i(vtap_fb_500) i(vtap_i_500) i(vtap_pk_500) i(vtap_in_2k) i(vtap_q_2k) i(vtap_fb_2k) i(vtap_i_2k) i(vtap_pk_2k)
.endc

.end
