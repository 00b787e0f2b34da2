* ------------------------------------------------------------------------------
* wire_mirror_div2.spice
* Estimated wire loads of mirror_div2
* ------------------------------------------------------------------------------

* Routes are about 30 um of met1 across the leg array, taken at 0.1 fF/um.
.subckt wire_mirror_div2 vss d1 d2 out
cwd1    d1   vss   3f
cwd2    d2   vss   3f
cwout   out  vss   3f
.ends wire_mirror_div2
