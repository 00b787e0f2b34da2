* ------------------------------------------------------------------------------
* bank_taps.spice
* Bank wired out with an ammeter in every tap
* ------------------------------------------------------------------------------

* The top cell is wired out here as duiband_bank wires it, so that each tap
* current can be read by a zero-volt source in its wire. Supply, reference,
* vcm and the signal source (node src) are placed by each bench.
.include ../spice/duiband_bank.spice

rsrc     src     vin  10k
cenv500  env_500 vss  1p
cenv1k   env_1k  vss  1p
cenv2k   env_2k  vss  1p

* ---------------------------------------------------------------- bias and ammeters
xbias    iref vss tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500
+        tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k
+        tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k vbn              bias_bank
xwbias   vss iref vbn                                                      wire_bias_bank

vtap_in_500  itap_in_500  tap_in_500  0
vtap_q_500   itap_q_500   tap_q_500   0
vtap_fb_500  itap_fb_500  tap_fb_500  0
vtap_i_500   itap_i_500   tap_i_500   0
vtap_pk_500  itap_pk_500  tap_pk_500  0
vtap_in_1k   itap_in_1k   tap_in_1k   0
vtap_q_1k    itap_q_1k    tap_q_1k    0
vtap_fb_1k   itap_fb_1k   tap_fb_1k   0
vtap_i_1k    itap_i_1k    tap_i_1k    0
vtap_pk_1k   itap_pk_1k   tap_pk_1k   0
vtap_in_2k   itap_in_2k   tap_in_2k   0
vtap_q_2k    itap_q_2k    tap_q_2k    0
vtap_fb_2k   itap_fb_2k   tap_fb_2k   0
vtap_i_2k    itap_i_2k    tap_i_2k    0
vtap_pk_2k   itap_pk_2k   tap_pk_2k   0

* ---------------------------------------------------------------- channels
xbq500   vdd vss vcm vin bp_500 lp_500 itap_in_500 itap_q_500 itap_fb_500 itap_i_500  biquad_500
xpk500   vdd vss itap_pk_500 vbn bp_500 env_500                                      peak_detector_500
xbq1k    vdd vss vcm vin bp_1k lp_1k itap_in_1k itap_q_1k itap_fb_1k itap_i_1k        biquad
xpk1k    vdd vss itap_pk_1k vbn bp_1k env_1k                                          peak_detector
xbq2k    vdd vss vcm vin bp_2k lp_2k itap_in_2k itap_q_2k itap_fb_2k itap_i_2k        biquad_2k
xpk2k    vdd vss itap_pk_2k vbn bp_2k env_2k                                          peak_detector_2k
