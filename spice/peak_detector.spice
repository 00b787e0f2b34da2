* ------------------------------------------------------------------------------
* peak_detector.spice
* Envelope detector: undivided OTA, rectifier and hold
* ------------------------------------------------------------------------------

.include ota_div1.spice
.include wire_peak.spice

.subckt peak_detector vdd vss itap vbn bp env
xota   vdd vss itap bp env rect    ota_div1
xhold  vss vbn rect env            peak_hold
xwire  vss rect env                wire_peak
.ends peak_detector
