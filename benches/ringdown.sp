* ------------------------------------------------------------------------------
* ringdown.sp
* Recovery of bp after a 250 mV-peak overload tone
* ------------------------------------------------------------------------------

.include channel.spice

bsig   src  0  v = 0.28 + 0.25 * sin(2 * pi * 1k * (time - 1m)) * (time > 1m) * (time < 21m)

.save v(bp)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran 10u 41m 0 20u
wrdata ringdown.txt v(bp)
.endc

.end
