* ------------------------------------------------------------------------------
* peak_tone_model.sp
* Peak detector model alone on a 5 ms, 1 kHz tone
* ------------------------------------------------------------------------------

.include ../../model/duiband_model.spice

* supply for the rails of the OTA model
vdd    vdd  0    {vdd}
vss    vss  0    0

* 100 mV peak from 1 ms to 6 ms
bsig   src  0    v = 0.28 + 0.1 * sin(2 * pi * 1k * (time - 1m)) * (time > 1m)
rsrc   src  bp   10k
xpeak  vdd vss bp env                                       peak_detector_model
cenv   env  vss  1p

.save v(env) v(bp)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set noaskquit
tran 5u 6m 0 10u
wrdata peak_tone.txt v(env) v(bp)
.endc

.end
