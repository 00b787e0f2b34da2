* ------------------------------------------------------------------------------
* bank_taps.spice
* Bank wired out with an ammeter in every tap
* ------------------------------------------------------------------------------

* The top cell is wired out here as duiband_bank wires it, so that each tap
* current can be read by a zero-volt source between chan_gate and the OTA or
* comparator that it biases, and each comparator's supply by one in its vdd.
* Supply, reference, vcm, the signal source (node src) and the logic inputs
* are placed by each bench.
.include ../spice/duiband_bank.spice
.include logic_drive.spice

rsrc     src     vin  10k
cenv500  env_500 vss  1p
cenv1k   env_1k  vss  1p
cenv2k   env_2k  vss  1p
ccmp500  cmp_500 vss  10f
ccmp1k   cmp_1k  vss  10f
ccmp2k   cmp_2k  vss  10f

* ---------------------------------------------------------------- bias
xbias    iref vss tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500 tap_cmp_500
+        tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k tap_cmp_1k
+        tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k tap_cmp_2k vbn  bias_bank
xwbias   vss iref vbn  wire_bias_bank

* ---------------------------------------------------------------- 500 channel
xgate500 vdd vss vcm vbn en_500 mute_500 bp_500 lp_500 tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500 tap_cmp_500
+        gate_in_500 gate_q_500 gate_fb_500 gate_i_500 gate_pk_500 gate_cmp_500  chan_gate
vtap_in_500   itap_in_500   gate_in_500   0
vtap_q_500    itap_q_500    gate_q_500    0
vtap_fb_500   itap_fb_500   gate_fb_500   0
vtap_i_500    itap_i_500    gate_i_500    0
vtap_pk_500   itap_pk_500   gate_pk_500   0
vtap_cmp_500  itap_cmp_500  gate_cmp_500  0
vcmpdd500 vdd  vdd_cmp_500  0
xbq500   vdd vss vcm vin bp_500 lp_500 itap_in_500 itap_q_500 itap_fb_500 itap_i_500  biquad_500
xpk500   vdd vss itap_pk_500 vbn bp_500 env_500  peak_detector_500
xcmp500  vdd_cmp_500 vss itap_cmp_500 env_500 vcm en_500 mute_500 thr0 thr1 trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 cmp_500  env_cmp
xwmode500 vss env_500 itap_cmp_500 cmp_500 bp_500 lp_500  wire_modes

* ---------------------------------------------------------------- 1k channel
xgate1k  vdd vss vcm vbn en_1k mute_1k bp_1k lp_1k tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k tap_cmp_1k
+        gate_in_1k gate_q_1k gate_fb_1k gate_i_1k gate_pk_1k gate_cmp_1k  chan_gate
vtap_in_1k    itap_in_1k    gate_in_1k    0
vtap_q_1k     itap_q_1k     gate_q_1k     0
vtap_fb_1k    itap_fb_1k    gate_fb_1k    0
vtap_i_1k     itap_i_1k     gate_i_1k     0
vtap_pk_1k    itap_pk_1k    gate_pk_1k    0
vtap_cmp_1k   itap_cmp_1k   gate_cmp_1k   0
vcmpdd1k  vdd  vdd_cmp_1k  0
xbq1k    vdd vss vcm vin bp_1k lp_1k itap_in_1k itap_q_1k itap_fb_1k itap_i_1k  biquad
xpk1k    vdd vss itap_pk_1k vbn bp_1k env_1k  peak_detector
xcmp1k   vdd_cmp_1k vss itap_cmp_1k env_1k vcm en_1k mute_1k thr0 thr1 trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 cmp_1k  env_cmp
xwmode1k vss env_1k itap_cmp_1k cmp_1k bp_1k lp_1k  wire_modes

* ---------------------------------------------------------------- 2k channel
xgate2k  vdd vss vcm vbn en_2k mute_2k bp_2k lp_2k tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k tap_cmp_2k
+        gate_in_2k gate_q_2k gate_fb_2k gate_i_2k gate_pk_2k gate_cmp_2k  chan_gate
vtap_in_2k    itap_in_2k    gate_in_2k    0
vtap_q_2k     itap_q_2k     gate_q_2k     0
vtap_fb_2k    itap_fb_2k    gate_fb_2k    0
vtap_i_2k     itap_i_2k     gate_i_2k     0
vtap_pk_2k    itap_pk_2k    gate_pk_2k    0
vtap_cmp_2k   itap_cmp_2k   gate_cmp_2k   0
vcmpdd2k  vdd  vdd_cmp_2k  0
xbq2k    vdd vss vcm vin bp_2k lp_2k itap_in_2k itap_q_2k itap_fb_2k itap_i_2k  biquad_2k
xpk2k    vdd vss itap_pk_2k vbn bp_2k env_2k  peak_detector_2k
xcmp2k   vdd_cmp_2k vss itap_cmp_2k env_2k vcm en_2k mute_2k thr0 thr1 trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 cmp_2k  env_cmp
xwmode2k vss env_2k itap_cmp_2k cmp_2k bp_2k lp_2k  wire_modes
