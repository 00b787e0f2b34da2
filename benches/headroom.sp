* ------------------------------------------------------------------------------
* headroom.sp
* Leg V_SD and bp, lp swing under a full tone
* ------------------------------------------------------------------------------

.include channel.spice

vsig   src  0  dc 0.28 sin(0.28 0.1 1k)

* legs run from vdd to the pair sources s1 and s2 of each core
.save v(bp) v(lp) v(vdd)
+ v(xdut.xbq.xin.xcore.s1) v(xdut.xbq.xin.xcore.s2)
+ v(xdut.xbq.xq.xcore.s1)  v(xdut.xbq.xq.xcore.s2)
+ v(xdut.xbq.xfb.xcore.s1) v(xdut.xbq.xfb.xcore.s2)
+ v(xdut.xbq.xi.xcore.s1)  v(xdut.xbq.xi.xcore.s2)
+ v(xdut.xpeak.xota.xcore.s1) v(xdut.xpeak.xota.xcore.s2)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran 10u 8m 0 10u
let vsd_in1 = v(vdd) - v(xdut.xbq.xin.xcore.s1)
let vsd_in2 = v(vdd) - v(xdut.xbq.xin.xcore.s2)
let vsd_q1  = v(vdd) - v(xdut.xbq.xq.xcore.s1)
let vsd_q2  = v(vdd) - v(xdut.xbq.xq.xcore.s2)
let vsd_fb1 = v(vdd) - v(xdut.xbq.xfb.xcore.s1)
let vsd_fb2 = v(vdd) - v(xdut.xbq.xfb.xcore.s2)
let vsd_i1  = v(vdd) - v(xdut.xbq.xi.xcore.s1)
let vsd_i2  = v(vdd) - v(xdut.xbq.xi.xcore.s2)
let vsd_pk1 = v(vdd) - v(xdut.xpeak.xota.xcore.s1)
let vsd_pk2 = v(vdd) - v(xdut.xpeak.xota.xcore.s2)
wrdata headroom.txt v(bp) v(lp) vsd_in1 vsd_in2 vsd_q1 vsd_q2 vsd_fb1 vsd_fb2 vsd_i1 vsd_i2 vsd_pk1 vsd_pk2
.endc

.end
