* ------------------------------------------------------------------------------
* peak_detector_500.spice
* Envelope detector of the 500 Hz channel
* ------------------------------------------------------------------------------

.include ota_div1.spice
.include wire_peak.spice

.subckt peak_detector_500 vdd vss itap vbn bp env
xota   vdd vss itap bp env rect    ota_div1
xhold  vss vbn rect env            peak_hold_500
xwire  vss rect env                wire_peak
.ends peak_detector_500
