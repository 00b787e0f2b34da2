* ------------------------------------------------------------------------------
* peak_detector_2k.spice
* Envelope detector of the 2 kHz channel
* ------------------------------------------------------------------------------

.include ota_div1.spice
.include wire_peak.spice

.subckt peak_detector_2k vdd vss itap vbn bp env
xota   vdd vss itap bp env rect    ota_div1
xhold  vss vbn rect env            peak_hold_2k
xwire  vss rect env                wire_peak
.ends peak_detector_2k
