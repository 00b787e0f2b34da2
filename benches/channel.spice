* ------------------------------------------------------------------------------
* channel.spice
* Channel under test with supply, reference and loads
* ------------------------------------------------------------------------------

.include ../spice/duiband.spice

* ---------------------------------------------------------------- supply and reference
vdd    vdd  0    {vdd}
vss    vss  0    0
biref  vdd  iref i = 10n * (temper + 273.15) / 300.15
vvcm   vcm  0    0.28

* ---------------------------------------------------------------- source impedance and loads
* The signal source (vsig, node src) is placed by each bench.
rsrc   src  vin  10k
cenv   env  vss  1p

xdut   vdd vss iref vcm vin bp lp env    duiband
