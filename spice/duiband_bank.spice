* ------------------------------------------------------------------------------
* duiband_bank.spice
* Three channels an octave apart on one bias tree
* ------------------------------------------------------------------------------

.include biquad.spice
.include biquad_500.spice
.include biquad_2k.spice
.include peak_detector.spice
.include peak_detector_500.spice
.include peak_detector_2k.spice
.include wire_bias_bank.spice

.subckt duiband_bank vdd vss iref vcm vin bp_500 lp_500 env_500 bp_1k lp_1k env_1k bp_2k lp_2k env_2k

* ---------------------------------------------------------------- bias
xbias    iref vss itap_in_500 itap_q_500 itap_fb_500 itap_i_500 itap_pk_500
+        itap_in_1k itap_q_1k itap_fb_1k itap_i_1k itap_pk_1k
+        itap_in_2k itap_q_2k itap_fb_2k itap_i_2k itap_pk_2k vbn          bias_bank
xwbias   vss iref vbn                                                      wire_bias_bank

* ---------------------------------------------------------------- 500 Hz
xbq500   vdd vss vcm vin bp_500 lp_500 itap_in_500 itap_q_500 itap_fb_500 itap_i_500  biquad_500
xpk500   vdd vss itap_pk_500 vbn bp_500 env_500                                      peak_detector_500

* ---------------------------------------------------------------- 1 kHz, duiband's channel
xbq1k    vdd vss vcm vin bp_1k lp_1k itap_in_1k itap_q_1k itap_fb_1k itap_i_1k        biquad
xpk1k    vdd vss itap_pk_1k vbn bp_1k env_1k                                          peak_detector

* ---------------------------------------------------------------- 2 kHz
xbq2k    vdd vss vcm vin bp_2k lp_2k itap_in_2k itap_q_2k itap_fb_2k itap_i_2k        biquad_2k
xpk2k    vdd vss itap_pk_2k vbn bp_2k env_2k                                          peak_detector_2k
.ends duiband_bank
