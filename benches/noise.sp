* ------------------------------------------------------------------------------
* noise.sp
* Output noise at bp, 300 Hz to 3 kHz
* ------------------------------------------------------------------------------

.include channel.spice

vsig   src  0  dc 0.28 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sparse solver, because KLU breaks .noise
noise v(bp) vsig dec 20 300 3k 1
setplot noise2
wrdata noise.txt all
.endc

.end
