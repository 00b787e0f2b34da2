* ------------------------------------------------------------------------------
* offset.sp
* Input offset of ota_div4 and ota_div2 as followers
* ------------------------------------------------------------------------------

.include ../spice/ota_div2.spice
.include ../spice/ota_div4.spice
.include sources.spice

* ---------------------------------------------------------------- followers
* Each follower drives its own inverting input, so its output sits at vcm
* plus its offset. Both use taps of one bias tree, as in the channel.
xbias  iref vss itap4 itap2 spare_fb spare_i spare_pk vbn    bias_tree
xwbias vss iref vbn                                          wire_bias_tree
xota4  vdd vss itap4 vcm out4 out4                           ota_div4
xota2  vdd vss itap2 vcm out2 out2                           ota_div2

.control
set num_threads=1
option klu
op
let offset_mv = (v(out4) - v(vcm)) * 1000
let offset_div2_mv = (v(out2) - v(vcm)) * 1000
print offset_mv offset_div2_mv
.endc

.end
