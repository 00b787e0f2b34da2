* ------------------------------------------------------------------------------
* bank_tone_500.sp
* Bank at 500 Hz, the centre of ch500 and two octaves under ch2k
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 500
.param periods = 10

.save v(bp_500)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 10 periods of tone, then 80 ms of release
tran 40u 101m
wrdata tone_500.txt v(env_500) v(env_1k) v(env_2k) v(bp_500)

* ch2k's own 20 ms tone, from the operating point again
alterparam ftone = 2k
alterparam periods = 40
reset
tran 10u 21m
wrdata centre_2k.txt v(env_2k)
.endc

.end
