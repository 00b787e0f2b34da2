* ------------------------------------------------------------------------------
* ota_div1.spice
* Symmetric-diffuser OTA with output divided by 1
* ------------------------------------------------------------------------------

* The mirror is drawn, so its own wiring is in its extraction; wire_ota holds
* the routes between the core and the mirror.
.include wire_ota.spice

.subckt ota_div1 vdd vss itap inp inn out
xcore   vdd vss itap inp inn d1 d2 ota_core
xmirror vdd vss d1 d2 out          mirror_div1
xwota   vss itap d1 d2             wire_ota
.ends ota_div1
