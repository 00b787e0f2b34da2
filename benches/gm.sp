* ------------------------------------------------------------------------------
* gm.sp
* Transconductance of ota_div2 over +-150 mV input
* ------------------------------------------------------------------------------

.include ../spice/ota_div2.spice
.include sources.spice

* Built leaves for signoff/ota_core.toml, which lists the drawn core alone.
* signoff/duiband.toml lists them too, and sign-off then drops these copies.
.include ../build/xschem/bias_tree.spice
.include ../build/xschem/mirror_div2.spice

xbias  iref vss itap spare_q spare_fb spare_i spare_pk vbn   bias_tree
xwbias vss iref vbn                                         wire_bias_tree

* single-ended drive as in the filter, output held at vcm
vd     inp  vcm  dc 0
xota   vdd vss itap inp vcm out                             ota_div2
vhold  out  vcm  0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
dc vd -0.16 0.16 2m
let vd = v(inp) - v(vcm)
let iout = i(vhold)
wrdata gm.txt vd iout
.endc

.end
