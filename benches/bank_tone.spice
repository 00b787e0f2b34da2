* ------------------------------------------------------------------------------
* bank_tone.spice
* Bank driven by one 100 mV-peak tone
* ------------------------------------------------------------------------------

.include bank.spice

* Each bench sets ftone and periods. The tone starts at 1 ms and lasts a whole
* number of periods, so it starts and stops at a zero crossing.
bsig   src  0  v = 0.28 + 0.1 * sin(2 * pi * ftone * (time - 1m)) * (time > 1m) * (time < 1m + periods / ftone)

.save v(env_500) v(env_1k) v(env_2k)
