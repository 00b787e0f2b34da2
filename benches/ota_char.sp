* ------------------------------------------------------------------------------
* ota_char.sp
* Output conductance and excess phase of the loop OTAs
* ------------------------------------------------------------------------------

.include ../spice/ota_div2.spice
.include ../spice/ota_div4.spice
.include sources.spice

xbias  iref vss itap2 itap4 spare_fb spare_i spare_pk vbn   bias_tree
xwbias vss iref vbn                                         wire_bias_tree

* inputs at vcm with the AC drive on inp, outputs held near vcm
vin    inp  vcm  dc 0 ac 1
vstep  hold vcm  dc 0
xota2  vdd vss itap2 inp vcm out2                           ota_div2
xota4  vdd vss itap4 inp vcm out4                           ota_div4
vhold2 out2 hold 0
vhold4 out4 hold 0

.control
set num_threads=1
option klu

* output conductance from the output held 10 mV either side of vcm
dc vstep -10m 10m 20m
let gout_div2_ns = (i(vhold2)[0] - i(vhold2)[1]) / 20m * 1e9
let gout_div4_ns = (i(vhold4)[0] - i(vhold4)[1]) / 20m * 1e9

* transconductance and its phase at 1 kHz into a held output
ac lin 1 1k 1k
let gm_div2_ns = mag(i(vhold2)) * 1e9
let gm_div4_ns = mag(i(vhold4)) * 1e9
let phase_div2_deg = 180 / pi * ph(i(vhold2))
let phase_div4_deg = 180 / pi * ph(i(vhold4))
let gain_div2_db = 20 * log10(gm_div2_ns / dc1.gout_div2_ns)
let gain_div4_db = 20 * log10(gm_div4_ns / dc1.gout_div4_ns)
print dc1.gout_div2_ns dc1.gout_div4_ns
print gm_div2_ns gm_div4_ns phase_div2_deg phase_div4_deg gain_div2_db gain_div4_db
.endc

.end
