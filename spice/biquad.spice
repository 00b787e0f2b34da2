* ------------------------------------------------------------------------------
* biquad.spice
* Two-integrator-loop bandpass, 1 kHz and Q of 2
* ------------------------------------------------------------------------------

.include ota_div2.spice
.include ota_div4.spice

.subckt biquad vdd vss vcm vin bp lp itap_in itap_q itap_fb itap_i

* ---------------------------------------------------------------- transconductors
* OTA_FB takes lp on its inverting input; lp on inp would make the loop positive.
xin    vdd vss itap_in  vin  vcm  bp    ota_div4
xq     vdd vss itap_q   vcm  bp   bp    ota_div4
xfb    vdd vss itap_fb  vcm  lp   bp    ota_div2
xi     vdd vss itap_i   bp   vcm  lp    ota_div2

* ---------------------------------------------------------------- integrating capacitors
* Top plate on the signal, bottom plate on vss. C1 and C2 use the same 24.5 um
* unit; C2 carries one trim unit more, because bp has three OTA inputs and three
* outputs against one and one at lp.

xc1a   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1b   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1c   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1d   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1e   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1f   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc1g   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5

xc2a   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2b   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2c   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2d   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2e   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2f   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2g   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.5 l=24.5
xc2t   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=14 l=14

.ends biquad
