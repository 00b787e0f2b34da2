* ------------------------------------------------------------------------------
* ota_div8.spice
* Symmetric-diffuser OTA with output divided by 8
* ------------------------------------------------------------------------------

.include wire_ota.spice
.include wire_mirror_div8.spice

.subckt ota_div8 vdd vss itap inp inn out
xcore   vdd vss itap inp inn d1 d2 ota_core
xmirror vdd vss d1 d2 out          mirror_div8
xwota   vss itap d1 d2             wire_ota
xwmir   vss d1 d2 out              wire_mirror_div8
.ends ota_div8
