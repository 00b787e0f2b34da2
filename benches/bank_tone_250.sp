* ------------------------------------------------------------------------------
* bank_tone_250.sp
* Bank at 250 Hz, two octaves under ch1k
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 250
.param periods = 8

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 8 periods of tone
tran 80u 33m
wrdata tone_250.txt v(env_500) v(env_1k) v(env_2k)

* ch1k's own 20 ms tone, from the operating point again
alterparam ftone = 1k
alterparam periods = 20
reset
tran 20u 21m
wrdata centre_1k.txt v(env_1k)
.endc

.end
