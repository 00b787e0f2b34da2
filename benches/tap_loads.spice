* ------------------------------------------------------------------------------
* tap_loads.spice
* Both bias trees, each tap into its consumer's diode
* ------------------------------------------------------------------------------

* Each OTA tap sinks from a diode-connected pfet_01v8 pair like the one in
* ota_core (two W=8 L=16 units under W=8 L=4 tops), through the tap route
* of wire_ota and a zero-volt ammeter. Supply and reference are placed by
* each bench, iref on node iref and iref_bank.
.include ../spice/wire_ota.spice
.include ../spice/wire_bias_tree.spice
.include ../spice/wire_bias_bank.spice

.subckt tap_load vdd vss itap
xmb1   mb   itap vdd  vdd  sky130_fd_pr__pfet_01v8 l=16 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbt1  itap itap mb   vdd  sky130_fd_pr__pfet_01v8 l=4  w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2   mb   itap vdd  vdd  sky130_fd_pr__pfet_01v8 l=16 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbt2  itap itap mb   vdd  sky130_fd_pr__pfet_01v8 l=4  w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwota  vss  itap vss  vss                                      wire_ota
.ends tap_load

* A comparator tap sinks from the same pair at half the width, since the
* comparator's diode carries 5 nA, through the same tap route.
.subckt cmp_load vdd vss itap
xmb1   mb   itap vdd  vdd  sky130_fd_pr__pfet_01v8 l=16 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt1  itap itap mb   vdd  sky130_fd_pr__pfet_01v8 l=4  w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2   mb   itap vdd  vdd  sky130_fd_pr__pfet_01v8 l=16 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt2  itap itap mb   vdd  sky130_fd_pr__pfet_01v8 l=4  w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwota  vss  itap vss  vss                                      wire_ota
.ends cmp_load

* ---------------------------------------------------------------- channel tree
xtree  iref vss tap_in tap_q tap_fb tap_i tap_pk vbn                     bias_tree
xwtree vss iref vbn                                                      wire_bias_tree

vtap_in  load_in  tap_in  0
vtap_q   load_q   tap_q   0
vtap_fb  load_fb  tap_fb  0
vtap_i   load_i   tap_i   0
vtap_pk  load_pk  tap_pk  0
xload_in  vdd vss load_in   tap_load
xload_q   vdd vss load_q    tap_load
xload_fb  vdd vss load_fb   tap_load
xload_i   vdd vss load_i    tap_load
xload_pk  vdd vss load_pk   tap_load

* ---------------------------------------------------------------- bank tree
xbank  iref_bank vss tap_in_500 tap_q_500 tap_fb_500 tap_i_500 tap_pk_500 tap_cmp_500
+      tap_in_1k tap_q_1k tap_fb_1k tap_i_1k tap_pk_1k tap_cmp_1k
+      tap_in_2k tap_q_2k tap_fb_2k tap_i_2k tap_pk_2k tap_cmp_2k vbn_bank          bias_bank
xwbank vss iref_bank vbn_bank                                            wire_bias_bank

vtap_in_500  load_in_500  tap_in_500  0
vtap_q_500   load_q_500   tap_q_500   0
vtap_fb_500  load_fb_500  tap_fb_500  0
vtap_i_500   load_i_500   tap_i_500   0
vtap_pk_500  load_pk_500  tap_pk_500  0
vtap_cmp_500 load_cmp_500 tap_cmp_500 0
vtap_in_1k   load_in_1k   tap_in_1k   0
vtap_q_1k    load_q_1k    tap_q_1k    0
vtap_fb_1k   load_fb_1k   tap_fb_1k   0
vtap_i_1k    load_i_1k    tap_i_1k    0
vtap_pk_1k   load_pk_1k   tap_pk_1k   0
vtap_cmp_1k  load_cmp_1k  tap_cmp_1k  0
vtap_in_2k   load_in_2k   tap_in_2k   0
vtap_q_2k    load_q_2k    tap_q_2k    0
vtap_fb_2k   load_fb_2k   tap_fb_2k   0
vtap_i_2k    load_i_2k    tap_i_2k    0
vtap_pk_2k   load_pk_2k   tap_pk_2k   0
vtap_cmp_2k  load_cmp_2k  tap_cmp_2k  0
xload_in_500  vdd vss load_in_500  tap_load
xload_q_500   vdd vss load_q_500   tap_load
xload_fb_500  vdd vss load_fb_500  tap_load
xload_i_500   vdd vss load_i_500   tap_load
xload_pk_500  vdd vss load_pk_500  tap_load
xload_cmp_500 vdd vss load_cmp_500 cmp_load
xload_in_1k   vdd vss load_in_1k   tap_load
xload_q_1k    vdd vss load_q_1k    tap_load
xload_fb_1k   vdd vss load_fb_1k   tap_load
xload_i_1k    vdd vss load_i_1k    tap_load
xload_pk_1k   vdd vss load_pk_1k   tap_load
xload_cmp_1k  vdd vss load_cmp_1k  cmp_load
xload_in_2k   vdd vss load_in_2k   tap_load
xload_q_2k    vdd vss load_q_2k    tap_load
xload_fb_2k   vdd vss load_fb_2k   tap_load
xload_i_2k    vdd vss load_i_2k    tap_load
xload_pk_2k   vdd vss load_pk_2k   tap_load
xload_cmp_2k  vdd vss load_cmp_2k  cmp_load
