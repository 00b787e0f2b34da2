* ------------------------------------------------------------------------------
* bank_ac.sp
* Bandpass response of the three channels
* ------------------------------------------------------------------------------

.include bank.spice

vsig   src  0  dc 0.28 ac 1

.save v(bp_500) v(lp_500) v(bp_1k) v(lp_1k) v(bp_2k) v(lp_2k) v(env_500) v(env_1k) v(env_2k) v(vcm)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* The operating point that the AC analysis solves is kept, and its idle
* levels go to op.txt, where the post catches a latched loop before it reads
* f0 and Q. A separate op would solve the whole bank a second time.
option keepopinfo
ac dec 40 50 20k
let bp_500_mag = mag(v(bp_500))
let bp_1k_mag = mag(v(bp_1k))
let bp_2k_mag = mag(v(bp_2k))
wrdata ac.txt bp_500_mag bp_1k_mag bp_2k_mag

setplot op1
wrdata op.txt v(bp_500) v(lp_500) v(bp_1k) v(lp_1k) v(bp_2k) v(lp_2k) v(env_500) v(env_1k) v(env_2k) v(vcm)
.endc

.end
