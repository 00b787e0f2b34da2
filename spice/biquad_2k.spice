* ------------------------------------------------------------------------------
* biquad_2k.spice
* Two-integrator-loop bandpass, 2 kHz and Q of 2
* ------------------------------------------------------------------------------

.include ota_div1.spice
.include ota_div2.spice
.include integrators.spice

.subckt biquad_2k vdd vss vcm vin bp lp itap_in itap_q itap_fb itap_i

* ---------------------------------------------------------------- transconductors
* Every OTA is divided half as far as in the 1 kHz channel, so f0 doubles and
* Q and the gain stay ratios of identical legs.
xin    vdd vss itap_in  vin  vcm  bp    ota_div2
xq     vdd vss itap_q   vcm  bp   bp    ota_div2
xfb    vdd vss itap_fb  vcm  lp   bp    ota_div1
xi     vdd vss itap_i   bp   vcm  lp    ota_div1

* ---------------------------------------------------------------- integrating capacitors
xcaps  vss bp lp                        integrators
.ends biquad_2k
