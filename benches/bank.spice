* ------------------------------------------------------------------------------
* bank.spice
* Bank under test with supply, reference and loads
* ------------------------------------------------------------------------------

.include ../spice/duiband_bank.spice
.include sources.spice

* ---------------------------------------------------------------- source impedance and loads
* The signal source (vsig, node src) is placed by each bench.
rsrc     src     vin  10k
cenv500  env_500 vss  1p
cenv1k   env_1k  vss  1p
cenv2k   env_2k  vss  1p

xdut     vdd vss iref vcm vin bp_500 lp_500 env_500 bp_1k lp_1k env_1k bp_2k lp_2k env_2k  duiband_bank
