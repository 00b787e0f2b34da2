* ------------------------------------------------------------------------------
* wire_ota_core.spice
* Estimated wire loads of ota_core until extraction
* ------------------------------------------------------------------------------

* Plain capacitors to vss, from met1/met2 route lengths at about 0.08 fF/um
* including fringe. Removed once ota_core is drawn and extracted.

.subckt wire_ota_core vss itap inp inn d1 d2
* tap route from bias_tree plus the gate strap over ten leg units (60 um)
citap  itap  vss  5f
* gate strap over one pair and five diffuser units (45 um)
cinp   inp   vss  4f
cinn   inn   vss  4f
* drain route to the mirror_divN diode inputs (35 um)
cd1    d1    vss  3f
cd2    d2    vss  3f
.ends wire_ota_core
