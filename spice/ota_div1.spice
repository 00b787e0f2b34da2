* ------------------------------------------------------------------------------
* ota_div1.spice
* Symmetric-diffuser OTA with output divided by 1
* ------------------------------------------------------------------------------

.include wire_ota.spice
.include wire_mirror_div1.spice

.subckt ota_div1 vdd vss itap inp inn out
xcore   vdd vss itap inp inn d1 d2 ota_core
xmirror vdd vss d1 d2 out          mirror_div1
xwota   vss itap d1 d2             wire_ota
xwmir   vss d1 d2 out              wire_mirror_div1
.ends ota_div1
