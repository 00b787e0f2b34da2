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
* Top plate on the signal, bottom plate on vss. C1 and C2 use the same unit;
* C2 carries one trim unit more, because bp has three OTA inputs and three
* outputs against one and one at lp. Units of 24.54 um rather than 24.5 um lower
* f0 by 0.3 %, which gives the highest and lowest 3-sigma ends of f0 over the
* corners and crossings equal margins to the limits.

xc1a   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1b   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1c   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1d   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1e   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1f   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc1g   bp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54

xc2a   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2b   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2c   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2d   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2e   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2f   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2g   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=24.54 l=24.54
xc2t   lp  vss  sky130_fd_pr__cap_mim_m3_1  w=14.02 l=14.02

.ends biquad
