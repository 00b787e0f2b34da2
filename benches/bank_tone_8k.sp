* ------------------------------------------------------------------------------
* bank_tone_8k.sp
* Bank at 8 kHz, two octaves over ch2k
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 8k
.param periods = 160

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 160 periods of tone, 25 points a period: only env is measured
tran 2.5u 21m 0 5u
wrdata tone_8k.txt v(env_500) v(env_1k) v(env_2k)

* ch2k's own 20 ms tone, from the operating point again
alterparam ftone = 2k
alterparam periods = 40
reset
tran 10u 21m
wrdata centre_2k.txt v(env_2k)
.endc

.end
