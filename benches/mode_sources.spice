* ------------------------------------------------------------------------------
* mode_sources.spice
* Supply, PTAT reference and vcm from a high impedance
* ------------------------------------------------------------------------------

* vcm comes from a nanowatt reference on the platform, so it is driven
* through 1 MOhm with 20 pF at the pin, and a charge that a mode change
* dumps into it shows as a step.

vdd    vdd   0     {vdd}
vss    vss   0     0
biref  vdd   iref  i = 10n * (temper + 273.15) / 300.15
vref   vref  0     0.28
rvcm   vref  vcm   1meg
cvcm   vcm   vss   20p

* The operating point ties vcm to its reference, since gmin stepping through
* 1 MOhm drags vcm off and fails; no DC current flows in vcm, so the tie
* changes nothing once it lets go at the first time step.
btie   vcm   vref  i = v(vcm, vref) * (time < 1n)
