* ------------------------------------------------------------------------------
* bank_noise.sp
* Output noise at each bp over its own band
* ------------------------------------------------------------------------------

.include bank.spice

vsig   src  0  dc 0.28 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sparse solver, because KLU breaks .noise. Each run adds a spectrum plot and
* an integrated plot, so the integrated ones are noise2, noise4 and noise6.
noise v(bp_500) vsig dec 20 150 1.5k 1
setplot noise2
wrdata noise_500.txt all

noise v(bp_1k) vsig dec 20 300 3k 1
setplot noise4
wrdata noise_1k.txt all

noise v(bp_2k) vsig dec 20 600 6k 1
setplot noise6
wrdata noise_2k.txt all
.endc

.end
