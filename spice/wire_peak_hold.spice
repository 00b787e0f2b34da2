* ------------------------------------------------------------------------------
* wire_peak_hold.spice
* Estimated wire loads of the peak hold
* ------------------------------------------------------------------------------

* Metal 1 of 0.14 um width is taken at 0.085 fF/um to substrate, from the area
* and fringe values of the kit's Magic tech file. rect is a 40 um run from the
* OTA output to the rectifier, and env a 250 um run over the hold array, the
* leak stack and the OTA input.

.subckt wire_peak_hold vss rect env
cwrect  rect  vss  3.5f
cwenv   env   vss  21f
.ends wire_peak_hold
