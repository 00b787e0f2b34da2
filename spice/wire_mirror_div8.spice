* ------------------------------------------------------------------------------
* wire_mirror_div8.spice
* Estimated wire loads of mirror_div8
* ------------------------------------------------------------------------------

* The leg array is twice as long as that of divide-by-4, so the diode routes
* are about 60 um of met1, taken at 0.1 fF/um. The output route is as short.
.subckt wire_mirror_div8 vss d1 d2 out
cwd1    d1   vss   6f
cwd2    d2   vss   6f
cwout   out  vss   3f
.ends wire_mirror_div8
