* ------------------------------------------------------------------------------
* cmp_trim.sp
* Trip of env_cmp against its trim code, and its hysteresis
* ------------------------------------------------------------------------------

.include cmp_block.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels kept as variables, since vectors stay in the plot that made them
op
let high = v(vdd)
let half = 0.5 * v(vdd)
set high = "$&high"
set half = "$&half"

* ---------------------------------------------------------------- muted trips
* For each code a coarse sweep finds the trip, and a fine one about it is
* written out for the post. A measure that finds no crossing leaves its name
* undefined, and the next line then stops the run.
foreach code 0 1 63 64 127 128 191 192 254 255
  foreach bit 0 1 2 3 4 5 6 7
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vb$bit dc = $&level
  end
  dc venv 0.15 0.41 1m
  meas dc coarse$code when v(out)=$half rise=1
  let low = coarse$code - 1m
  let top = coarse$code + 1m
  dc venv $&low $&top 20u
  let index = vector(length(v(out)))
  setscale index
  wrdata cmp_trim_$code v(v-sweep) v(out) v(vdd) v(vcm)
end

* ---------------------------------------------------------------- hysteresis
* Code 128 with mute low: a sweep up, then a sweep down from above, each
* following its own branch.
alter vmute dc = 0
foreach bit 0 1 2 3 4 5 6
  alter vb$bit dc = 0
end
alter vb7 dc = $high
dc venv 0.22 0.4 0.25m
let index = vector(length(v(out)))
setscale index
wrdata cmp_rising.txt v(v-sweep) v(out) v(vdd) v(vcm)
dc venv 0.4 0.22 -0.25m
let index = vector(length(v(out)))
setscale index
wrdata cmp_falling.txt v(v-sweep) v(out) v(vdd) v(vcm)
.endc

.end
