* ------------------------------------------------------------------------------
* wire_peak_hold_2k.spice
* Estimated wire loads of the 2 kHz peak hold
* ------------------------------------------------------------------------------

* As the 1 kHz peak hold, at 0.085 fF/um of 0.14 um met1. Its leak stack is
* shorter, so env runs about 10 um less.
.subckt wire_peak_hold_2k vss rect env
cwrect  rect  vss  3.5f
cwenv   env   vss  20f
.ends wire_peak_hold_2k
