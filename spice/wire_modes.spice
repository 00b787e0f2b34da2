* ------------------------------------------------------------------------------
* wire_modes.spice
* Estimated routes of a channel's chan_gate and env_cmp
* ------------------------------------------------------------------------------

* Plain capacitors to vss at 0.085 fF/um of met1, like wire_peak. The OTA tap
* routes keep their estimate in wire_ota, since chan_gate sits on the way from
* the tree to each OTA and lengthens no route by much.

.subckt wire_modes vss env itap_cmp cmp bp lp
* env from the hold to the comparator input (45 um)
cwenv    env       vss  4f
* comparator tap from the tree (40 um)
cwtap    itap_cmp  vss  3.5f
* comparator output to the cell edge (45 um)
cwcmp    cmp       vss  4f
* parking switches to bp and lp (20 um each)
cwbp     bp        vss  1.7f
cwlp     lp        vss  1.7f
.ends wire_modes
