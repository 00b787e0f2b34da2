* ------------------------------------------------------------------------------
* chan_gate.sp
* Soft start, tap switches and parking of the 1 kHz channel
* ------------------------------------------------------------------------------

.include ../spice/biquad.spice
.include ../spice/peak_detector.spice
.include ../spice/wire_bias_tree.spice

* ---------------------------------------------------------------- supplies and references
* chan_gate has a supply of its own, so that its current reads apart from the
* channel's. vcm comes from a nanowatt reference, so it is driven through 1 MOhm.
vdd    vdd   0     {vdd}
vgate  vddg  0     {vdd}
vcopy  vddc  0     {vdd}
vss    vss   0     0
biref  vdd   iref  i = 10n * (temper + 273.15) / 300.15
vref   ref   0     0.28
rvcm   ref   vcm   1meg
cvcm   vcm   vss   20p
rsrc   src   vin   10k
cenv   env   vss   1p

* ---------------------------------------------------------------- stimulus
* Off from the start, so the operating point is a long off state with bp and
* lp parked. On at 1 ms in silence, a 100 mV tone from 11 ms, off at its crest
* at 21.25 ms, on at the crest at 31.25 ms, OTA_IN muted from 41.25 ms to
* 51.25 ms. The parking runs turn the channel off at 10 us from presets.
* The control block picks the run with the DC sources run, force and preset.
bsig   src   0     v = 0.28 + 0.1 * sin(2 * pi * 1k * (time - 11m)) * (time > 11m) * v(run)
ven    en    0     pwl(0 0 1m 0 1.001m {vdd} 21.25m {vdd} 21.251m 0 31.25m 0 31.251m {vdd})
vmute  mute  0     pwl(0 0 41.25m 0 41.251m {vdd} 51.25m {vdd} 51.251m 0)
vpark  epark 0     pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrun   run   0     1
vforce force 0     0
ben    en_gate  0  v = min({vdd}, v(en) * v(run) + v(epark) * (1 - v(run)) + {vdd} * v(force))

* Presets hold bp and lp during the operating point of a parking run and let
* go at 5 us.
vpreset_bp  preset_bp  0  0.43
vpreset_lp  preset_lp  0  0.13
vrelease    release    0  pwl(0 1 5u 1 5.001u 0)
vpreset     preset_on  0  0
bpreset     preset     0  v = v(release) * v(preset_on)
sbp    preset_bp  bp  preset  0  preset_switch
slp    preset_lp  lp  preset  0  preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e18

* ---------------------------------------------------------------- channel through chan_gate
xtree  iref vss tap_in tap_q tap_fb tap_i tap_pk vbn                      bias_tree
xwtree vss iref vbn                                                       wire_bias_tree

xgate  vddg vss vcm_gate vbn en_gate mute bp lp
+      switch_in switch_q switch_fb switch_i switch_pk switch_cmp
+      gate_in gate_q gate_fb gate_i gate_pk gate_cmp                      chan_gate

* Tap ammeters on the bias side, itap ammeters on the OTA side, and a short
* across each switch that the control block closes for the reference reading.
vtap_in   switch_in   tap_in   0
vtap_q    switch_q    tap_q    0
vtap_fb   switch_fb   tap_fb   0
vtap_i    switch_i    tap_i    0
vtap_pk   switch_pk   tap_pk   0
vtap_cmp  switch_cmp  tap_cmp  0
vitap_in  itap_in     gate_in  0
vitap_q   itap_q      gate_q   0
vitap_fb  itap_fb     gate_fb  0
vitap_i   itap_i      gate_i   0
vitap_pk  itap_pk     gate_pk  0
vitap_cmp itap_cmp    gate_cmp 0
* vcm ammeters, to tell the parking's charge from the OTAs' own
vvcm_gate vcm         vcm_gate 0
vvcm_ota  vcm         vcm_ota  0

rshort_in   gate_in   switch_in   1e15
rshort_q    gate_q    switch_q    1e15
rshort_fb   gate_fb   switch_fb   1e15
rshort_i    gate_i    switch_i    1e15
rshort_pk   gate_pk   switch_pk   1e15
rshort_cmp  gate_cmp  switch_cmp  1e15

xbq    vdd vss vcm_ota vin bp lp itap_in itap_q itap_fb itap_i            biquad
xpeak  vdd vss itap_pk vbn bp env                                         peak_detector

* ---------------------------------------------------------------- comparator stand-in
* In place of env_cmp's own diode and tap, a wide, short diode holds itap_cmp
* 0.56 to 0.74 V under vdd, higher than the OTAs' diodes, and four tree units
* on vbn sink about 5 nA.
xcmp      itap_cmp  itap_cmp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_1   tap_cmp   vbn  vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_2   tap_cmp   vbn  vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_3   tap_cmp   vbn  vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_4   tap_cmp   vbn  vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- admittance copy
* A second chan_gate, on, with bp and lp driven, so that the current in each
* source gives the capacitance that the leaf adds. Its taps and itaps sit at
* vdd, where the switches carry nothing.
vbp_copy  bp_copy  0  dc 0.28 ac 1
vlp_copy  lp_copy  0  dc 0.28 ac 0
xcopy  vddc vss ref vss vddc vss bp_copy lp_copy
+      vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc         chan_gate

.save v(bp) v(lp) v(vcm) i(vvcm_ota) i(vvcm_gate) i(vdd) i(vgate) i(vbp_copy) i(vlp_copy)
.save v(gate_in) v(gate_q) v(gate_fb) v(gate_i) v(gate_pk) v(gate_cmp)
.save v(switch_in) v(switch_q) v(switch_fb) v(switch_i) v(switch_pk) v(switch_cmp)
.save i(vitap_in) i(vitap_q) i(vitap_fb) i(vitap_i) i(vitap_pk) i(vitap_cmp)
.save i(vtap_in) i(vtap_q) i(vtap_fb) i(vtap_i) i(vtap_pk) i(vtap_cmp)

.control
set num_threads=1
option klu
option method=gear

* The default gmin of 1 pS across every junction reads as 0.3 to 2 pA of
* leakage, the size of the figures judged here. At 1e-15 the operating point
* of the off state fails to converge at tt, so 1e-14 is used.
option gmin = 1e-14

* ---------------------------------------------------------------- tap switches
alter vforce dc = 1
foreach tap in q fb i pk cmp
  alter rshort_{$tap} resistance = 1m
end
op
set shorted = $curplot
foreach tap in q fb i pk cmp
  alter rshort_{$tap} resistance = 1e15
end
op
foreach tap in q fb i pk cmp
  let tap_{$tap}_na      = 1e9 * i(vitap_{$tap})
  let switch_{$tap}_pct  = 100 * (i(vitap_{$tap}) / {$shorted}.i(vitap_{$tap}) - 1)
  let bypass_{$tap}_pct  = 100 * (1 - i(vitap_{$tap}) / i(vtap_{$tap}))
  let drop_{$tap}_mv     = 1e3 * (v(gate_{$tap}) - v(switch_{$tap}))
  let itap_{$tap}_v      = v(gate_{$tap})
  print tap_{$tap}_na switch_{$tap}_pct bypass_{$tap}_pct drop_{$tap}_mv itap_{$tap}_v
end
let bp_leak_pa = -1e12 * i(vbp_copy)
let lp_leak_pa = -1e12 * i(vlp_copy)
print bp_leak_pa lp_leak_pa

* ---------------------------------------------------------------- soft start, tone and mute
alter vforce dc = 0
tran 10u 61.25m 0 10u

meas tran vcm_high_silence  max v(vcm) from = 1m      to = 11m
meas tran vcm_low_silence   min v(vcm) from = 1m      to = 11m
meas tran vcm_high_tone     max v(vcm) from = 16.25m  to = 21.25m
meas tran vcm_low_tone      min v(vcm) from = 16.25m  to = 21.25m
meas tran vcm_high_off      max v(vcm) from = 21.25m  to = 31.25m
meas tran vcm_low_off       min v(vcm) from = 21.25m  to = 31.25m
meas tran vcm_high_on       max v(vcm) from = 31.25m  to = 41.25m
meas tran vcm_low_on        min v(vcm) from = 31.25m  to = 41.25m
meas tran vcm_high_mute     max v(vcm) from = 41.25m  to = 51.25m
meas tran vcm_low_mute      min v(vcm) from = 41.25m  to = 51.25m
meas tran vcm_high_unmute   max v(vcm) from = 51.25m  to = 61.25m
meas tran vcm_low_unmute    min v(vcm) from = 51.25m  to = 61.25m
let vcm_silence_on_mv = 1e3 * max(vcm_high_silence - 0.28, 0.28 - vcm_low_silence)
let vcm_tone_mv       = 1e3 * max(vcm_high_tone - 0.28, 0.28 - vcm_low_tone)
let vcm_tone_off_mv   = 1e3 * max(vcm_high_off - 0.28, 0.28 - vcm_low_off)
let vcm_tone_on_mv    = 1e3 * max(vcm_high_on - 0.28, 0.28 - vcm_low_on)
let vcm_mute_mv       = 1e3 * max(vcm_high_mute - 0.28, 0.28 - vcm_low_mute)
let vcm_unmute_mv     = 1e3 * max(vcm_high_unmute - 0.28, 0.28 - vcm_low_unmute)
print vcm_silence_on_mv vcm_tone_mv vcm_tone_off_mv vcm_tone_on_mv vcm_mute_mv vcm_unmute_mv

meas tran charge_ota_on   integ i(vvcm_ota)  from = 1m     to = 11m
meas tran charge_gate_on  integ i(vvcm_gate) from = 1m     to = 11m
meas tran charge_ota_off  integ i(vvcm_ota)  from = 21.25m to = 31.25m
meas tran charge_gate_off integ i(vvcm_gate) from = 21.25m to = 31.25m
let ota_charge_on_fc   = 1e15 * charge_ota_on
let gate_charge_on_fc  = 1e15 * charge_gate_on
let ota_charge_off_fc  = 1e15 * charge_ota_off
let gate_charge_off_fc = 1e15 * charge_gate_off
print ota_charge_on_fc gate_charge_on_fc ota_charge_off_fc gate_charge_off_fc

* A failed meas keeps its old value, so each settling time starts unset.
foreach tap in q fb i pk cmp
  meas tran final_{$tap} avg i(vitap_{$tap}) from = 9m to = 11m
  let error_{$tap} = abs(i(vitap_{$tap}) / final_{$tap} - 1)
  let settled_{$tap} = 0
  meas tran settled_{$tap} when error_{$tap} = 0.01 cross = last from = 1.001m to = 11m
  let start_{$tap}_ms = 1e3 * (settled_{$tap} - 1.001m)
  print start_{$tap}_ms
end

meas tran idd_off    avg i(vdd)   from = 0.2m  to = 1m
meas tran igate_off  avg i(vgate) from = 0.2m  to = 1m
meas tran idd_on     avg i(vdd)   from = 9m    to = 11m
meas tran igate_on   avg i(vgate) from = 9m    to = 11m
meas tran igate_mute avg i(vgate) from = 49m   to = 51m
let channel_off_na = -1e9 * idd_off
let gate_off_na    = -1e9 * igate_off
let channel_on_na  = -1e9 * idd_on
let gate_on_pa     = -1e12 * igate_on
let gate_mute_na   = -1e9 * igate_mute
print channel_off_na gate_off_na channel_on_na gate_on_pa gate_mute_na

meas tran muted_in avg i(vitap_in) from = 49m to = 51m
let muted_in_pa = 1e12 * muted_in
print muted_in_pa

* ---------------------------------------------------------------- parking from a crest
* bp at +150 mV and lp at -150 mV, then both at +150 mV, off at 10 us.
alter vrun dc = 0
alter vpreset dc = 1
tran 10u 20m 0 20u
let bp_error = abs(v(bp) - v(vcm))
let lp_error = abs(v(lp) - v(vcm))
let bp_parked = 0
let lp_parked = 0
meas tran bp_parked when bp_error = 20m fall = last to = 20m
meas tran lp_parked when lp_error = 20m fall = last to = 20m
meas tran vcm_high_park max v(vcm) from = 10u to = 20m
meas tran vcm_low_park  min v(vcm) from = 10u to = 20m
meas tran idd_parked   avg i(vdd)   from = 15m to = 20m
meas tran igate_parked avg i(vgate) from = 15m to = 20m
let split_park_ms  = 1e3 * (max(bp_parked, lp_parked) - 10u)
let split_vcm_mv   = 1e3 * max(vcm_high_park - 0.28, 0.28 - vcm_low_park)
let split_channel_off_na = -1e9 * idd_parked
let split_gate_off_na    = -1e9 * igate_parked
print split_park_ms split_vcm_mv split_channel_off_na split_gate_off_na

alter vpreset_lp dc = 0.43
tran 10u 20m 0 20u
let bp_error = abs(v(bp) - v(vcm))
let lp_error = abs(v(lp) - v(vcm))
let bp_parked = 0
let lp_parked = 0
meas tran bp_parked when bp_error = 20m fall = last to = 20m
meas tran lp_parked when lp_error = 20m fall = last to = 20m
meas tran bp_end find v(bp) at = 20m
meas tran lp_end find v(lp) at = 20m
meas tran vcm_high_park max v(vcm) from = 10u to = 20m
meas tran vcm_low_park  min v(vcm) from = 10u to = 20m
let both_park_ms  = 1e3 * (max(bp_parked, lp_parked) - 10u)
let both_vcm_mv   = 1e3 * max(vcm_high_park - 0.28, 0.28 - vcm_low_park)
let bp_parked_mv  = 1e3 * (bp_end - 0.28)
let lp_parked_mv  = 1e3 * (lp_end - 0.28)
print both_park_ms both_vcm_mv bp_parked_mv lp_parked_mv

* ---------------------------------------------------------------- load on bp and lp
ac lin 1 1k 1k
let bp_load_ff = 1e15 * abs(imag(i(vbp_copy))) / (2 * pi * 1k)
print bp_load_ff
alter vbp_copy acmag = 0
alter vlp_copy acmag = 1
ac lin 1 1k 1k
let lp_load_ff = 1e15 * abs(imag(i(vlp_copy))) / (2 * pi * 1k)
print lp_load_ff
.endc

.end
