* ------------------------------------------------------------------------------
* bank_tone_2k.sp
* Bank at 2 kHz, the centre of ch2k and two octaves over ch500
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 2k
.param periods = 40

.save v(bp_2k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 40 periods of tone, then 20 ms of release
tran 10u 41m
wrdata tone_2k.txt v(env_500) v(env_1k) v(env_2k) v(bp_2k)

* ch500's own 20 ms tone, from the operating point again
alterparam ftone = 500
alterparam periods = 10
reset
tran 40u 21m
wrdata centre_500.txt v(env_500)
.endc

.end
