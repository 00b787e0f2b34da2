* ------------------------------------------------------------------------------
* wire_bias_tree.spice
* Estimated wire loads of bias_tree
* ------------------------------------------------------------------------------

* Taken at 0.1 fF/um of met1. iref runs about 40 um to its pad route, and vbn
* about 100 um across the tree to the leak sink of the peak detector.
.subckt wire_bias_tree vss iref vbn
cwiref  iref  vss   4f
cwvbn   vbn   vss  10f
.ends wire_bias_tree
