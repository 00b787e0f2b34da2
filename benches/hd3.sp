* ------------------------------------------------------------------------------
* hd3.sp
* Third harmonic at bp, 1 kHz 100 mV-peak input
* ------------------------------------------------------------------------------

.include channel.spice

vsig   src  0  dc 0.28 sin(0.28 0.1 1k)

.save v(bp)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 10 ms to settle, then 10 periods for the spectrum
tran 5u 20m 0 5u
wrdata hd3.txt v(bp)
.endc

.end
