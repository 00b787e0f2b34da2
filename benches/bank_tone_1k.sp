* ------------------------------------------------------------------------------
* bank_tone_1k.sp
* Bank at 1 kHz, the centre of ch1k
* ------------------------------------------------------------------------------

.include bank_tone.spice

.param ftone   = 1k
.param periods = 20

.save v(bp_1k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 20 periods of tone, then 40 ms of release
tran 20u 61m
wrdata tone_1k.txt v(env_500) v(env_1k) v(env_2k) v(bp_1k)
.endc

.end
