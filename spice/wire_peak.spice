* ------------------------------------------------------------------------------
* wire_peak.spice
* Estimated routes between the peak OTA and its hold
* ------------------------------------------------------------------------------

* Plain capacitors to vss for the two runs outside the drawn hold, at
* 0.085 fF/um of 0.14 um met1 (area and fringe of the kit's Magic tech file).
* The hold's own wiring comes from its extraction.

.subckt wire_peak vss rect env
* rect from the OTA output to the rectifier (40 um)
cwrect  rect  vss  3.5f
* env from the hold to the OTA input (40 um)
cwenv   env   vss  3.5f
.ends wire_peak
