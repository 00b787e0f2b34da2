* ------------------------------------------------------------------------------
* channel_ac.sp
* Bandpass response of the channel model at bp
* ------------------------------------------------------------------------------

.include ../../model/duiband_model.spice

vdd    vdd  0    {vdd}
vss    vss  0    0
vvcm   vcm  0    0.28
vsig   src  0    dc 0.28 ac 1
rsrc   src  vin  10k
cenv   env  vss  1p

xdut   vdd vss vcm vin bp lp env    duiband_model

.save v(bp) v(lp) v(env) v(vcm)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set noaskquit

op
wrdata op.txt v(bp) v(lp) v(env) v(vcm)

ac dec 40 100 10k
let bp_mag = mag(v(bp))
wrdata ac.txt bp_mag
.endc

.end
