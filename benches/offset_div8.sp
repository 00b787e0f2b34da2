* ------------------------------------------------------------------------------
* offset_div8.sp
* Input offset of ota_div8 as a follower
* ------------------------------------------------------------------------------

.include ../spice/ota_div8.spice
.include ../spice/wire_bias_bank.spice

vdd    vdd  0    {vdd}
vss    vss  0    0
biref  vdd  iref i = 10n * (temper + 273.15) / 300.15
vvcm   vcm  0    0.28

* ---------------------------------------------------------------- follower
* The follower drives its own inverting input, so its output sits at vcm plus
* its offset. It takes the OTA_IN tap of ch500 straight, without the
* channel's chan_gate.
xbias  iref vss itap8 spare_q_500 spare_fb_500 spare_i_500 spare_pk_500 spare_cmp_500
+      spare_in_1k spare_q_1k spare_fb_1k spare_i_1k spare_pk_1k spare_cmp_1k
+      spare_in_2k spare_q_2k spare_fb_2k spare_i_2k spare_pk_2k spare_cmp_2k vbn  bias_bank
xwbias vss iref vbn                                                    wire_bias_bank
xota8  vdd vss itap8 vcm out8 out8                                     ota_div8

.control
set num_threads=1
option klu
op
let offset_mv = (v(out8) - v(vcm)) * 1000
print offset_mv
.endc

.end
