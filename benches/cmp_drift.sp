* ------------------------------------------------------------------------------
* cmp_drift.sp
* Trip of env_cmp over temperature at a code searched at 27 C
* ------------------------------------------------------------------------------

.include cmp_block.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let high = v(vdd)
let half = 0.5 * v(vdd)
set high = "$&high"
set half = "$&half"

* ---------------------------------------------------------------- search and drift
* env held at the ends and the middle of the idle spread, the code found by
* successive approximation at 27 C with mute high, then the trip read by a
* fine sweep at 27, 0 and 70 C with the code held.
foreach target 235 280 325
  let level = $target * 1m
  alter venv dc = $&level
  foreach bit 7 6 5 4 3 2 1 0
    alter vb$bit dc = 0
  end
  foreach bit 7 6 5 4 3 2 1 0
    alter vb$bit dc = $high
    op
    if v(out) < $half
      alter vb$bit dc = 0
    end
  end
  option temp = 27
  let low = ($target - 15) * 1m
  let top = ($target + 15) * 1m
  dc venv $&low $&top 0.5m
  meas dc near27_$target when v(out)=$half rise=1
  let low = near27_$target - 1m
  let top = near27_$target + 1m
  dc venv $&low $&top 20u
  let index = vector(length(v(out)))
  setscale index
  wrdata cmp_drift_27_$target v(v-sweep) v(out) v(vdd) v(vcm)
  option temp = 0
  let low = ($target - 15) * 1m
  let top = ($target + 15) * 1m
  dc venv $&low $&top 0.5m
  meas dc near0_$target when v(out)=$half rise=1
  let low = near0_$target - 1m
  let top = near0_$target + 1m
  dc venv $&low $&top 20u
  let index = vector(length(v(out)))
  setscale index
  wrdata cmp_drift_0_$target v(v-sweep) v(out) v(vdd) v(vcm)
  option temp = 70
  let low = ($target - 15) * 1m
  let top = ($target + 15) * 1m
  dc venv $&low $&top 0.5m
  meas dc near70_$target when v(out)=$half rise=1
  let low = near70_$target - 1m
  let top = near70_$target + 1m
  dc venv $&low $&top 20u
  let index = vector(length(v(out)))
  setscale index
  wrdata cmp_drift_70_$target v(v-sweep) v(out) v(vdd) v(vcm)
  option temp = 27
end
.endc

.end
