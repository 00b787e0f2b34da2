* ------------------------------------------------------------------------------
* sources.spice
* Supply, PTAT reference and common-mode level
* ------------------------------------------------------------------------------

.include ../spice/wire_bias_tree.spice

vdd    vdd  0    {vdd}
vss    vss  0    0
biref  vdd  iref i = 10n * (temper + 273.15) / 300.15
vvcm   vcm  0    0.28
