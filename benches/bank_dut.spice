* ------------------------------------------------------------------------------
* bank_dut.spice
* Bank under test with its loads
* ------------------------------------------------------------------------------

.include ../spice/duiband_bank.spice
.include logic_drive.spice

* ---------------------------------------------------------------- source impedance and loads
* Supply, reference, vcm, the signal source (vsig, node src) and the logic
* inputs are placed by each bench. Each cmp output drives a logic input of
* about 10 fF.
rsrc     src     vin  10k
cenv500  env_500 vss  1p
cenv1k   env_1k  vss  1p
cenv2k   env_2k  vss  1p
ccmp500  cmp_500 vss  10f
ccmp1k   cmp_1k  vss  10f
ccmp2k   cmp_2k  vss  10f

xdut     vdd vss iref vcm vin bp_500 lp_500 env_500 bp_1k lp_1k env_1k bp_2k lp_2k env_2k
+        en_500 en_1k en_2k mute_500 mute_1k mute_2k thr0 thr1
+        trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7
+        trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7
+        trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7
+        cmp_500 cmp_1k cmp_2k  duiband_bank
