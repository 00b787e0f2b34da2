* ------------------------------------------------------------------------------
* wire_ota.spice
* Estimated routes between ota_core and its neighbours
* ------------------------------------------------------------------------------

* Plain capacitors to vss for the routes outside the drawn core, taken at
* about 0.08 fF/um of met1 including fringe. Loads inside the core come from
* its extraction.

.subckt wire_ota vss itap d1 d2
* tap route from bias_tree (40 um)
citap  itap  vss  3f
* drain routes to the mirror_divN diode inputs (35 um)
cd1    d1    vss  3f
cd2    d2    vss  3f
.ends wire_ota
