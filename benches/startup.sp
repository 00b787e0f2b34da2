* ------------------------------------------------------------------------------
* startup.sp
* Bias start-up after a supply and reference ramp
* ------------------------------------------------------------------------------

.include ../spice/biquad.spice
.include ../spice/peak_detector.spice
.include ../spice/wire_bias_tree.spice

* ---------------------------------------------------------------- ramps of 100 us
vdd    vdd  0    pwl(0 0 100u {vdd})
vss    vss  0    0
biref  vdd  iref i = 10n * (temper + 273.15) / 300.15 * min(time / 100u, 1)
vvcm   vcm  0    pwl(0 0 100u 0.28)
vsig   src  0    pwl(0 0 100u 0.28)
rsrc   src  vin  10k
cenv   env  vss  1p

* ---------------------------------------------------------------- channel with tap ammeters
* The top cell is wired out here so that each tap current can be read by a
* zero-volt source in its wire.
xbias  iref vss tap_in tap_q tap_fb tap_i tap_pk vbn        bias_tree
xwbias vss iref vbn                                         wire_bias_tree
vtap_in  itap_in  tap_in  0
vtap_q   itap_q   tap_q   0
vtap_fb  itap_fb  tap_fb  0
vtap_i   itap_i   tap_i   0
vtap_pk  itap_pk  tap_pk  0
xbq    vdd vss vcm vin bp lp itap_in itap_q itap_fb itap_i  biquad
xpeak  vdd vss itap_pk vbn bp env                           peak_detector

.save i(vtap_in) i(vtap_q) i(vtap_fb) i(vtap_i) i(vtap_pk)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* every node starts at 0 V
tran 2u 6m 0 10u uic
wrdata startup.txt i(vtap_in) i(vtap_q) i(vtap_fb) i(vtap_i) i(vtap_pk)
.endc

.end
