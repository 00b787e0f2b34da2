* ------------------------------------------------------------------------------
* duiband.spice
* One band of the filter bank, bias to envelope
* ------------------------------------------------------------------------------

.include biquad.spice
.include peak_detector.spice
.include wire_bias_tree.spice

.subckt duiband vdd vss iref vcm vin bp lp env
xbias  iref vss itap_in itap_q itap_fb itap_i itap_pk vbn    bias_tree
xwbias vss iref vbn                                          wire_bias_tree
xbq    vdd vss vcm vin bp lp itap_in itap_q itap_fb itap_i   biquad
xpeak  vdd vss itap_pk vbn bp env                            peak_detector
.ends duiband
