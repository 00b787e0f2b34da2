* ------------------------------------------------------------------------------
* burst.sp
* Envelope response to 1 kHz, 250 Hz and 4 kHz tone bursts
* ------------------------------------------------------------------------------

.include channel.spice

* 20 ms tone of 100 mV peak from 1 ms, a whole number of periods at each frequency
.param ftone = 1k
bsig   src  0  v = 0.28 + 0.1 * sin(2 * pi * ftone * (time - 1m)) * (time > 1m) * (time < 21m)

.save v(env) v(bp)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 1 kHz tone, then 40 ms of release
tran 10u 61m 0 20u
wrdata burst_1k.txt v(env) v(bp)

* each tone starts again from the operating point
alterparam ftone = 250
reset
tran 10u 21m 0 20u
wrdata burst_250.txt v(env) v(bp)

alterparam ftone = 4k
reset
tran 5u 21m 0 10u
wrdata burst_4k.txt v(env) v(bp)
.endc

.end
