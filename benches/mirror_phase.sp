* ------------------------------------------------------------------------------
* mirror_phase.sp
* Phase of each output mirror at its highest centre frequency
* ------------------------------------------------------------------------------

.include ../spice/wire_ota.spice

vdd    vdd  0    {vdd}
vss    vss  0    0
vvcm   vcm  0    0.28

* ---------------------------------------------------------------- mirrors
* Each mirror three times: both inputs driven apart, d1 alone and d2 alone.
* Inputs carry the pair's 20 nA and the drain routes of wire_ota, out is
* held at vcm.
.subckt drive vdd vss vcm d1 d2 out ac1=-0.5 ac2=0.5
id1    vdd  d1   dc 20n ac {ac1}
id2    vdd  d2   dc 20n ac {ac2}
xwota  vss  vdd  d1  d2                                      wire_ota
vhold  out  vcm  0
.ends drive

xm1    vdd vss d1a d2a oa     mirror_div1
xd1    vdd vss vcm d1a d2a oa                                drive
xm1p   vdd vss d1b d2b ob     mirror_div1
xd1p   vdd vss vcm d1b d2b ob                                drive ac1=-1 ac2=0
xm1t   vdd vss d1c d2c oc     mirror_div1
xd1t   vdd vss vcm d1c d2c oc                                drive ac1=0 ac2=1

xm2    vdd vss d1d d2d od     mirror_div2
xd2    vdd vss vcm d1d d2d od                                drive
xm2p   vdd vss d1e d2e oe     mirror_div2
xd2p   vdd vss vcm d1e d2e oe                                drive ac1=-1 ac2=0
xm2t   vdd vss d1f d2f of     mirror_div2
xd2t   vdd vss vcm d1f d2f of                                drive ac1=0 ac2=1

xm4    vdd vss d1g d2g og     mirror_div4
xd4    vdd vss vcm d1g d2g og                                drive
xm4p   vdd vss d1h d2h oh     mirror_div4
xd4p   vdd vss vcm d1h d2h oh                                drive ac1=-1 ac2=0
xm4t   vdd vss d1i d2i oi     mirror_div4
xd4t   vdd vss vcm d1i d2i oi                                drive ac1=0 ac2=1

xm8    vdd vss d1j d2j oj     mirror_div8
xd8    vdd vss vcm d1j d2j oj                                drive
xm8p   vdd vss d1k d2k ok     mirror_div8
xd8p   vdd vss vcm d1k d2k ok                                drive ac1=-1 ac2=0
xm8t   vdd vss d1l d2l ol     mirror_div8
xd8t   vdd vss vcm d1l d2l ol                                drive ac1=0 ac2=1

.control
set num_threads=1
option klu

* 500 Hz, 1 kHz and 2 kHz in one sweep, one operating point
ac lin 4 500 2000
let deg = 180 / pi
let phase_div1_deg = deg * ph(i(v.xd1.vhold)[3])
let phase_div2_deg = deg * ph(i(v.xd2.vhold)[3])
let phase_div4_deg = deg * ph(i(v.xd4.vhold)[1])
let phase_div8_deg = deg * ph(i(v.xd8.vhold)[0])
let gain_div1 = mag(i(v.xd1.vhold)[0])
let gain_div2 = mag(i(v.xd2.vhold)[0])
let gain_div4 = mag(i(v.xd4.vhold)[0])
let gain_div8 = mag(i(v.xd8.vhold)[0])
print phase_div1_deg phase_div2_deg phase_div4_deg phase_div8_deg
print gain_div1 gain_div2 gain_div4 gain_div8

* Single-pole equivalents at 20 kHz: the NMOS pole from d1 alone, the
* turn-around's from d2 alone less d1 alone
ac lin 1 20k 20k
let nmos_div1_khz = 20 / tan(-ph(i(v.xd1p.vhold)))
let nmos_div2_khz = 20 / tan(-ph(i(v.xd2p.vhold)))
let nmos_div4_khz = 20 / tan(-ph(i(v.xd4p.vhold)))
let nmos_div8_khz = 20 / tan(-ph(i(v.xd8p.vhold)))
let turn_div1_khz = 20 / tan(ph(i(v.xd1p.vhold)) - ph(i(v.xd1t.vhold)))
let turn_div2_khz = 20 / tan(ph(i(v.xd2p.vhold)) - ph(i(v.xd2t.vhold)))
let turn_div4_khz = 20 / tan(ph(i(v.xd4p.vhold)) - ph(i(v.xd4t.vhold)))
let turn_div8_khz = 20 / tan(ph(i(v.xd8p.vhold)) - ph(i(v.xd8t.vhold)))
print nmos_div1_khz nmos_div2_khz nmos_div4_khz nmos_div8_khz
print turn_div1_khz turn_div2_khz turn_div4_khz turn_div8_khz
.endc

.end
