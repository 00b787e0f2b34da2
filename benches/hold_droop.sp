* ------------------------------------------------------------------------------
* hold_droop.sp
* Droop of each drawn peak hold over one period
* ------------------------------------------------------------------------------

.include tap_loads.spice
.include ../spice/wire_peak.spice

vdd        vdd        0    {vdd}
vss        vss        0    0
biref      vdd        iref       i = 10n * (temper + 273.15) / 300.15
biref_bank vdd        iref_bank  i = 10n * (temper + 273.15) / 300.15

* ---------------------------------------------------------------- holds released
* rect held at vss, env started at vcm plus its channel's rise on the 100 mV
* tone at tt, vbn from the tree that feeds it in the channel. The peak OTA's
* input (150 to 160 fF, model bench) is left off env, so the droop reads
* about 1.5 % high.
vrect_1k   rect_1k   vss  0
xh1k       vss vbn      rect_1k   env_1k       peak_hold
xw1k       vss rect_1k   env_1k                wire_peak

vrect_500b rect_500b vss  0
xh500b     vss vbn_bank rect_500b env_500b     peak_hold_500
xw500b     vss rect_500b env_500b              wire_peak

vrect_1kb  rect_1kb  vss  0
xh1kb      vss vbn_bank rect_1kb  env_1kb      peak_hold
xw1kb      vss rect_1kb  env_1kb               wire_peak

vrect_2kb  rect_2kb  vss  0
xh2kb      vss vbn_bank rect_2kb  env_2kb      peak_hold_2k
xw2kb      vss rect_2kb  env_2kb               wire_peak

.ic v(env_1k)=0.3746 v(env_500b)=0.3766 v(env_1kb)=0.3746 v(env_2kb)=0.3719

* ---------------------------------------------------------------- holds pinned
* rect driven, env held, so the current into env's source is rect's coupling
vcouple    drive     0    dc 0 ac 1
xc500      vss vbn_bank drive env_c500     peak_hold_500
venv_c500  env_c500  0    0.3766
xc1k       vss vbn_bank drive env_c1k      peak_hold
venv_c1k   env_c1k   0    0.3746
xc2k       vss vbn_bank drive env_c2k      peak_hold_2k
venv_c2k   env_c2k   0    0.3719

.save v(env_1k) v(env_500b) v(env_1kb) v(env_2kb) i(venv_c500) i(venv_c1k) i(venv_c2k)

.control
set num_threads=1
option klu

ac lin 1 10k 10k
let rect_env_500_ff = 1e15 * abs(imag(i(venv_c500))) / (2 * pi * 10k)
let rect_env_1k_ff  = 1e15 * abs(imag(i(venv_c1k))) / (2 * pi * 10k)
let rect_env_2k_ff  = 1e15 * abs(imag(i(venv_c2k))) / (2 * pi * 10k)
print rect_env_500_ff rect_env_1k_ff rect_env_2k_ff

* one period of each centre frequency
tran 5u 2m
meas tran start_1k   find v(env_1k)   at=0
meas tran end_1k     find v(env_1k)   at=1m
meas tran start_500b find v(env_500b) at=0
meas tran end_500b   find v(env_500b) at=2m
meas tran start_1kb  find v(env_1kb)  at=0
meas tran end_1kb    find v(env_1kb)  at=1m
meas tran start_2kb  find v(env_2kb)  at=0
meas tran end_2kb    find v(env_2kb)  at=0.5m
let droop_1k_mv      = 1e3 * (start_1k - end_1k)
let droop_500_mv     = 1e3 * (start_500b - end_500b)
let droop_1k_bank_mv = 1e3 * (start_1kb - end_1kb)
let droop_2k_mv      = 1e3 * (start_2kb - end_2kb)
print droop_500_mv droop_1k_mv droop_1k_bank_mv droop_2k_mv
.endc

.end
