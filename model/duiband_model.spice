* ------------------------------------------------------------------------------
* duiband_model.spice
* Channel model, wired as the transistor channel
* ------------------------------------------------------------------------------

* The .model cards (ota_div1_law, ota_div2_law, ota_div4_law, rectifier_law,
* leak_law) and the node capacitors c1, c2, crect and chold come from the
* fits of the model bench at each corner.

* ---------------------------------------------------------------- biquad
.subckt biquad_model vdd vss vcm vin bp lp
* OTA_FB takes lp on its inverting input, as in the transistor biquad
nin    vdd vss vin  vcm  bp     ota_div4_law
nq     vdd vss vcm  bp   bp     ota_div4_law
nfb    vdd vss vcm  lp   bp     ota_div2_law
ni     vdd vss bp   vcm  lp     ota_div2_law
c1     bp   vss  {c1}
c2     lp   vss  {c2}
.ends biquad_model

* ---------------------------------------------------------------- peak detector
.subckt peak_detector_model vdd vss bp env
npk    vdd vss bp   env  rect   ota_div1_law
nrect  rect env vss             rectifier_law
nleak  env  vss                 leak_law
crect  rect vss  {crect}
chold  env  vss  {chold}
.ends peak_detector_model

* ---------------------------------------------------------------- channel
.subckt duiband_model vdd vss vcm vin bp lp env
xbq    vdd vss vcm vin bp lp    biquad_model
xpeak  vdd vss bp env           peak_detector_model
.ends duiband_model
