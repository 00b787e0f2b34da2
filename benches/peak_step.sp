* ------------------------------------------------------------------------------
* peak_step.sp
* Small-step response of the peak detector loop
* ------------------------------------------------------------------------------

.include ../spice/peak_detector.spice
.include sources.spice

xbias  iref vss spare_in spare_q spare_fb spare_i itap vbn  bias_tree
xwbias vss iref vbn                                         wire_bias_tree

* bp idles at vcm and steps up 10 mV in 1 us at 2 ms
vsig   src  0    pwl(0 0.28 2m 0.28 2.001m 0.29)
rsrc   src  bp   10k
xpeak  vdd vss itap vbn bp env                              peak_detector
cenv   env  vss  1p

.save v(env)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran 1u 4m 0 2u
wrdata peak_step.txt v(env)
.endc

.end
