* ------------------------------------------------------------------------------
* biquad_500.spice
* Two-integrator-loop bandpass, 500 Hz and Q of 2
* ------------------------------------------------------------------------------

.include ota_div4.spice
.include ota_div8.spice
.include integrators.spice

.subckt biquad_500 vdd vss vcm vin bp lp itap_in itap_q itap_fb itap_i

* ---------------------------------------------------------------- transconductors
* Every OTA is divided twice as far as in the 1 kHz channel, so f0 halves and
* Q and the gain stay ratios of identical legs.
xin    vdd vss itap_in  vin  vcm  bp    ota_div8
xq     vdd vss itap_q   vcm  bp   bp    ota_div8
xfb    vdd vss itap_fb  vcm  lp   bp    ota_div4
xi     vdd vss itap_i   bp   vcm  lp    ota_div4

* ---------------------------------------------------------------- integrating capacitors
xcaps  vss bp lp                        integrators
.ends biquad_500
