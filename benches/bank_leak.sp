* ------------------------------------------------------------------------------
* bank_leak.sp
* Discharge of each envelope node in the release state
* ------------------------------------------------------------------------------

.include sources.spice
.include ../spice/wire_bias_bank.spice

xbias    iref vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn   bias_bank
xwbias   vss iref vbn                                                              wire_bias_bank

* ---------------------------------------------------------------- holds
* rect is held at vss, where the peak OTA leaves it between crests. The cut
* copy of each hold has its stack gates at vss, so it draws only the
* discharge that does not scale with the stack.
venv      env       0  0.37

vtot_500  env  env_500  0
vrect_500 rect_500  0  0
xhold_500 vss vbn rect_500 env_500       peak_hold_500
vcut_500  env  cut_500  0
vrcut_500 rcut_500  0  0
xcut_500  vss vss rcut_500 cut_500       peak_hold_500

vtot_1k   env  env_1k   0
vrect_1k  rect_1k   0  0
xhold_1k  vss vbn rect_1k env_1k         peak_hold
vcut_1k   env  cut_1k   0
vrcut_1k  rcut_1k   0  0
xcut_1k   vss vss rcut_1k cut_1k         peak_hold

vtot_2k   env  env_2k   0
vrect_2k  rect_2k   0  0
xhold_2k  vss vbn rect_2k env_2k         peak_hold_2k
vcut_2k   env  cut_2k   0
vrcut_2k  rcut_2k   0  0
xcut_2k   vss vss rcut_2k cut_2k         peak_hold_2k

.control
set num_threads=1
option klu

* env near its crest during a 100 mV tone, then near idle
foreach level 370 300
  alter venv dc = $level * 1m
  op
  foreach channel 500 1k 2k
    let total_{$channel}_{$level}_pa = 1e12 * i(vtot_{$channel})
    let other_{$channel}_{$level}_pa = 1e12 * i(vcut_{$channel})
    let reverse_{$channel}_{$level}_pa = 1e12 * i(vrcut_{$channel})
    let stack_{$channel}_{$level}_pa = total_{$channel}_{$level}_pa - other_{$channel}_{$level}_pa
    print total_{$channel}_{$level}_pa stack_{$channel}_{$level}_pa other_{$channel}_{$level}_pa reverse_{$channel}_{$level}_pa
  end
end
.endc

.end
