* ------------------------------------------------------------------------------
* channel.spice
* Channel under test with supply, reference and loads
* ------------------------------------------------------------------------------

.include ../spice/duiband.spice
.include sources.spice

* ---------------------------------------------------------------- source impedance and loads
* The signal source (vsig, node src) is placed by each bench.
rsrc   src  vin  10k
cenv   env  vss  1p

xdut   vdd vss iref vcm vin bp lp env    duiband
