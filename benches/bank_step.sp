* ------------------------------------------------------------------------------
* bank_step.sp
* Ring-down of the three channels after a 100 mV step on vin
* ------------------------------------------------------------------------------

.include bank.spice

* 100 mV up at 1 ms with a 10 us edge, held to the end
vsig   src  0  pwl(0 0.28 1m 0.28 1.01m 0.38)

.save v(bp_500) v(lp_500) v(bp_1k) v(lp_1k) v(bp_2k) v(lp_2k)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* 20 ms to ring down, then 5 ms that set each settled level
tran 10u 26m
wrdata step.txt v(bp_500) v(lp_500) v(bp_1k) v(lp_1k) v(bp_2k) v(lp_2k)
.endc

.end
