* ------------------------------------------------------------------------------
* wire_peak_hold_500.spice
* Estimated wire loads of the 500 Hz peak hold
* ------------------------------------------------------------------------------

* As the 1 kHz peak hold, at 0.085 fF/um of 0.14 um met1. Its leak stack of
* 36 narrower units takes one column more than the 30 of the 1 kHz stack, so
* env runs about 12 um further to reach the stack's top.
.subckt wire_peak_hold_500 vss rect env
cwrect  rect  vss  3.5f
cwenv   env   vss  22f
.ends wire_peak_hold_500
