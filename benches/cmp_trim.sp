* ------------------------------------------------------------------------------
* cmp_trim.sp
* Trip of env_cmp against its trim code, and its hysteresis
* ------------------------------------------------------------------------------

.include cmp_block.spice

* ---------------------------------------------------------------- muted trips
* Ten codes of 6.4 ms each, muted: env ramps at 20 mV/ms from 30 mV under the
* code's trip at tt to 30 mV over it and back, so the mean of the rising and
* falling crossings cancels the decision time. The codes are 0, 1, 63, 64,
* 127, 128, 191, 192, 254 and 255; each changes while env is at the bottom.
venv    env   0     pwl(0 0.1760 0.2m 0.1760 3.2m 0.2360 6.2m 0.1760 6.4m 0.1760
+                       6.401m 0.1768 6.6m 0.1768 9.6m 0.2368 12.6m 0.1768 12.8m 0.1768
+                       12.801m 0.2185 13m 0.2185 16m 0.2785 19m 0.2185 19.2m 0.2185
+                       19.201m 0.2192 19.4m 0.2192 22.4m 0.2792 25.4m 0.2192 25.6m 0.2192
+                       25.601m 0.2498 25.8m 0.2498 28.8m 0.3098 31.8m 0.2498 32m 0.2498
+                       32.001m 0.2503 32.2m 0.2503 35.2m 0.3103 38.2m 0.2503 38.4m 0.2503
+                       38.401m 0.2809 38.6m 0.2809 41.6m 0.3409 44.6m 0.2809 44.8m 0.2809
+                       44.801m 0.2815 45m 0.2815 48m 0.3415 51m 0.2815 51.2m 0.2815
+                       51.201m 0.3232 51.4m 0.3232 54.4m 0.3832 57.4m 0.3232 57.6m 0.3232
+                       57.601m 0.3241 57.8m 0.3241 60.8m 0.3841 63.8m 0.3241 64m 0.3241
+                       64.001m 0.2600 64.5m 0.2600 80.5m 0.3400 96.5m 0.2600)
vb0     db0   0     pwl(0 0 6.4m 0 6.401m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       57.6m 0 57.601m {vdd} 64m {vdd} 64.001m 0)
vb1     db1   0     pwl(0 0 12.8m 0 12.801m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       51.2m 0 51.201m {vdd} 64m {vdd} 64.001m 0)
vb2     db2   0     pwl(0 0 12.8m 0 12.801m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       51.2m 0 51.201m {vdd} 64m {vdd} 64.001m 0)
vb3     db3   0     pwl(0 0 12.8m 0 12.801m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       51.2m 0 51.201m {vdd} 64m {vdd} 64.001m 0)
vb4     db4   0     pwl(0 0 12.8m 0 12.801m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       51.2m 0 51.201m {vdd} 64m {vdd} 64.001m 0)
vb5     db5   0     pwl(0 0 12.8m 0 12.801m {vdd} 19.2m {vdd} 19.201m 0 25.6m 0 25.601m {vdd}
+                       32m {vdd} 32.001m 0 38.4m 0 38.401m {vdd} 44.8m {vdd} 44.801m 0
+                       51.2m 0 51.201m {vdd} 64m {vdd} 64.001m 0)
vb6     db6   0     pwl(0 0 19.2m 0 19.201m {vdd} 32m {vdd} 32.001m 0 44.8m 0 44.801m {vdd}
+                       64m {vdd} 64.001m 0)
vb7     db7   0     pwl(0 0 32m 0 32.001m {vdd})

* ---------------------------------------------------------------- threshold and hysteresis
* From 64 ms code 128 with mute low, env from 20 mV under vcm to 60 mV over
* it and back at 5 mV/ms.
vmute   dmute 0     pwl(0 {vdd} 64m {vdd} 64.001m 0)

.save v(env) v(out) v(vdd) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2u 96.5m 0 20u
wrdata cmp_trim.txt v(env) v(out) v(vdd) v(vcm)
.endc

.end
