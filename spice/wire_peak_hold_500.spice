* ------------------------------------------------------------------------------
* wire_peak_hold_500.spice
* Estimated wire loads of the 500 Hz peak hold
* ------------------------------------------------------------------------------

* As the 1 kHz peak hold, at 0.085 fF/um of 0.14 um met1. Its leak stack is
* twice as long, so env runs about 30 um further to reach the stack's top.
.subckt wire_peak_hold_500 vss rect env
cwrect  rect  vss  3.5f
cwenv   env   vss  24f
.ends wire_peak_hold_500
