* ------------------------------------------------------------------------------
* bank_tone_125.sp
* Bank at 125 Hz, two octaves under ch500
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 125
.param periods = 8

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 8 periods of tone
tran 160u 65m
wrdata tone_125.txt v(env_500) v(env_1k) v(env_2k)

* ch500's own 20 ms tone, from the operating point again
alterparam ftone = 500
alterparam periods = 10
reset
tran 40u 21m
wrdata centre_500.txt v(env_500)
.endc

.end
