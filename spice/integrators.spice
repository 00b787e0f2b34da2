* ------------------------------------------------------------------------------
* integrators.spice
* C1 and C2 of the 500 Hz and 2 kHz biquads
* ------------------------------------------------------------------------------

* The same array as duiband's biquad, which keeps its own copy inline so that
* the signed-off channel's netlist is unchanged. Every channel's f0 is then
* set by the division of its loop OTAs alone.
.subckt integrators vss bp lp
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
.ends integrators
