* ------------------------------------------------------------------------------
* wire_bias_tree.spice
* Estimated routes from bias_tree to the channel
* ------------------------------------------------------------------------------

* Plain capacitors to vss at 0.1 fF/um of met1 for the runs outside the drawn
* tree, whose own gate lines come from its extraction. iref runs about 40 um
* to its pad route, and vbn about 100 um from the tree to the leak stack of
* the peak hold.
.subckt wire_bias_tree vss iref vbn
cwiref  iref  vss   4f
cwvbn   vbn   vss  10f
.ends wire_bias_tree
