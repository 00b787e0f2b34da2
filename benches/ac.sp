* ------------------------------------------------------------------------------
* ac.sp
* Bandpass response of the channel at bp
* ------------------------------------------------------------------------------

.include channel.spice

vsig   src  0  dc 0.28 ac 1

.save v(bp) v(lp) v(env) v(vcm)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* idle levels first, so a latched loop is caught before f0 and Q
op
wrdata op.txt v(bp) v(lp) v(env) v(vcm)

ac dec 40 100 10k
let bp_mag = mag(v(bp))
wrdata ac.txt bp_mag
.endc

.end
