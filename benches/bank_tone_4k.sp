* ------------------------------------------------------------------------------
* bank_tone_4k.sp
* Bank at 4 kHz, two octaves over ch1k
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 4k
.param periods = 80

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 80 periods of tone, 25 points a period, as duiband's 4 kHz burst: only env is measured
tran 5u 21m 0 10u
wrdata tone_4k.txt v(env_500) v(env_1k) v(env_2k)

* ch1k's own 20 ms tone, from the operating point again
alterparam ftone = 1k
alterparam periods = 20
reset
tran 20u 21m
wrdata centre_1k.txt v(env_1k)
.endc

.end
