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
.include wire_modes.spice

* Logic inputs en, mute, thr and trim are levels at 0 or vdd, and every trim
* vector has its bit 0 first. cmp is high while env is over its trip level.
.subckt duiband_bank vdd vss iref vcm vin bp_500 lp_500 env_500 bp_1k lp_1k env_1k bp_2k lp_2k env_2k
+ en_500 en_1k en_2k mute_500 mute_1k mute_2k thr0 thr1
+ trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7
+ trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7
+ trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7
+ cmp_500 cmp_1k cmp_2k

* ---------------------------------------------------------------- bias
* Each tap reaches its OTA or comparator through the channel's chan_gate.
xbias    iref vss tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500 tap_cmp_500
+        tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k tap_cmp_1k
+        tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k tap_cmp_2k vbn  bias_bank
xwbias   vss iref vbn  wire_bias_bank

* ---------------------------------------------------------------- 500 Hz
xbq500   vdd vss vcm vin bp_500 lp_500 itap_in_500 itap_q_500 itap_fb_500 itap_i_500  biquad_500
xpk500   vdd vss itap_pk_500 vbn bp_500 env_500  peak_detector_500
xgate500 vdd vss vcm vbn en_500 mute_500 bp_500 lp_500 tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500 tap_cmp_500
+        itap_in_500 itap_q_500 itap_fb_500 itap_i_500 itap_pk_500 itap_cmp_500  chan_gate
xcmp500  vdd vss itap_cmp_500 env_500 vcm en_500 mute_500 thr0 thr1 trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 cmp_500  env_cmp
xwmode500 vss env_500 itap_cmp_500 cmp_500 bp_500 lp_500  wire_modes

* ---------------------------------------------------------------- 1 kHz, duiband's channel
xbq1k    vdd vss vcm vin bp_1k lp_1k itap_in_1k itap_q_1k itap_fb_1k itap_i_1k  biquad
xpk1k    vdd vss itap_pk_1k vbn bp_1k env_1k  peak_detector
xgate1k  vdd vss vcm vbn en_1k mute_1k bp_1k lp_1k tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k tap_cmp_1k
+        itap_in_1k itap_q_1k itap_fb_1k itap_i_1k itap_pk_1k itap_cmp_1k  chan_gate
xcmp1k   vdd vss itap_cmp_1k env_1k vcm en_1k mute_1k thr0 thr1 trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 cmp_1k  env_cmp
xwmode1k vss env_1k itap_cmp_1k cmp_1k bp_1k lp_1k  wire_modes

* ---------------------------------------------------------------- 2 kHz
xbq2k    vdd vss vcm vin bp_2k lp_2k itap_in_2k itap_q_2k itap_fb_2k itap_i_2k  biquad_2k
xpk2k    vdd vss itap_pk_2k vbn bp_2k env_2k  peak_detector_2k
xgate2k  vdd vss vcm vbn en_2k mute_2k bp_2k lp_2k tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k tap_cmp_2k
+        itap_in_2k itap_q_2k itap_fb_2k itap_i_2k itap_pk_2k itap_cmp_2k  chan_gate
xcmp2k   vdd vss itap_cmp_2k env_2k vcm en_2k mute_2k thr0 thr1 trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 cmp_2k  env_cmp
xwmode2k vss env_2k itap_cmp_2k cmp_2k bp_2k lp_2k  wire_modes
.ends duiband_bank
