* ------------------------------------------------------------------------------
* wire_bias_bank.spice
* Estimated routes from bias_bank to the three channels
* ------------------------------------------------------------------------------

* Plain capacitors to vss at 0.1 fF/um of met1 for the runs outside the drawn
* tree, whose own gate lines come from its extraction. iref runs about 40 um
* to its pad route, and vbn about 300 um from the tree to the leak stacks of
* the three peak holds.
.subckt wire_bias_bank vss iref vbn
cwiref  iref  vss   4f
cwvbn   vbn   vss  30f
.ends wire_bias_bank
