* ------------------------------------------------------------------------------
* wire_bias_bank.spice
* Estimated wire loads of bias_bank
* ------------------------------------------------------------------------------

* Taken at 0.1 fF/um of met1. iref runs about 40 um to its pad route, and vbn
* about 300 um across the taps of three channels to their three leak sinks.
.subckt wire_bias_bank vss iref vbn
cwiref  iref  vss   4f
cwvbn   vbn   vss  30f
.ends wire_bias_bank
