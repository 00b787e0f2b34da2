* ------------------------------------------------------------------------------
* supply.sp
* Idle supply current with the reference
* ------------------------------------------------------------------------------

.include channel.spice

vsig   src  0  dc 0.28

.save i(vdd)

.control
set num_threads=1
option klu

* from a transient, so a false operating point cannot hide a latched state
tran 10u 3m 0 20u
meas tran idd avg i(vdd) from=1m to=3m
let idd_ua = -idd * 1e6
print idd_ua
.endc

.end
