* ------------------------------------------------------------------------------
* ota_blocks.sp
* Block runs of the three OTAs for the channel model
* ------------------------------------------------------------------------------

.include ../../spice/ota_div1.spice
.include ../../spice/ota_div2.spice
.include ../../spice/ota_div4.spice
.include ../sources.spice

xbias  iref vss itap4 spare_q itap2 spare_i itap1 vbn        bias_tree
xwbias vss iref vbn                                         wire_bias_tree

* ---------------------------------------------------------------- drive and ammeters
* Each output is held through its own ammeter. The three sweeps are slow
* ramps of one transient: inp over +-0.6 V with inn at vcm and the output at
* vcm, then the output from vss to vdd with the inputs at vcm, then inn from
* +0.6 V to -0.6 V with inp at vcm. A DC sweep needs gmin stepping at every
* point here and takes minutes.
vdrive  inp   vcm   dc 0 ac 0 pwl(0 -0.6 60m 0.6 61m 0)
vndrive inn   vcm   dc 0 ac 0 pwl(0 0 124m 0 125m 0.6 126m 0.6 186m -0.6 187m 0)
vhs     hold  vcm   dc 0 ac 0 pwl(0 0 62m 0 63m -0.28 123m {vdd - 0.28} 124m 0)

vinp1   inp   inp1  0
vinp2   inp   inp2  0
vinp4   inp   inp4  0
vinn1   inn   inn1  0
vinn2   inn   inn2  0
vinn4   inn   inn4  0
vhold1  out1  hold  0
vhold2  out2  hold  0
vhold4  out4  hold  0

xota1  vdd vss itap1 inp1 inn1 out1                         ota_div1
xota2  vdd vss itap2 inp2 inn2 out2                         ota_div2
xota4  vdd vss itap4 inp4 inn4 out4                         ota_div4

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set noaskquit

* large-signal law with inp driven, the output held from vss to vdd, then
* the law with inn driven
tran 0.1m 186m 0 0.1m
let vd = v(inp) - v(inn)
let vn = v(inn) - v(vcm)
let vout = v(hold)
let i_div1 = i(vhold1)
let i_div2 = i(vhold2)
let i_div4 = i(vhold4)
wrdata ota_sweeps.txt vd vn vout i_div1 i_div2 i_div4

* output conductance, output held 10 mV either side of vcm
dc vhs -10m 10m 5m
let vout = v(hold)
let i_div1 = i(vhold1)
let i_div2 = i(vhold2)
let i_div4 = i(vhold4)
wrdata ota_gout.txt vout i_div1 i_div2 i_div4

* transconductance phase and inp admittance at 1 kHz
alter @vdrive[acmag] = 1
ac lin 2 1k 2k
let gm_re_div1 = real(i(vhold1))
let gm_im_div1 = imag(i(vhold1))
let gm_re_div2 = real(i(vhold2))
let gm_im_div2 = imag(i(vhold2))
let gm_re_div4 = real(i(vhold4))
let gm_im_div4 = imag(i(vhold4))
let yinp_im_div1 = imag(i(vinp1))
let yinp_im_div2 = imag(i(vinp2))
let yinp_im_div4 = imag(i(vinp4))
wrdata ota_ac_inp.txt gm_re_div1 gm_im_div1 gm_re_div2 gm_im_div2 gm_re_div4 gm_im_div4 yinp_im_div1 yinp_im_div2 yinp_im_div4

* inn admittance
alter @vdrive[acmag] = 0
alter @vndrive[acmag] = 1
ac lin 2 1k 2k
let yinn_im_div1 = imag(i(vinn1))
let yinn_im_div2 = imag(i(vinn2))
let yinn_im_div4 = imag(i(vinn4))
wrdata ota_ac_inn.txt yinn_im_div1 yinn_im_div2 yinn_im_div4

* output admittance
alter @vndrive[acmag] = 0
alter @vhs[acmag] = 1
ac lin 2 1k 2k
let yout_im_div1 = imag(i(vhold1))
let yout_im_div2 = imag(i(vhold2))
let yout_im_div4 = imag(i(vhold4))
wrdata ota_ac_out.txt yout_im_div1 yout_im_div2 yout_im_div4
.endc

.end
