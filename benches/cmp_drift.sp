* ------------------------------------------------------------------------------
* cmp_drift.sp
* Trip of env_cmp over temperature at a code searched at 27 C
* ------------------------------------------------------------------------------

.include cmp_block.spice

* ---------------------------------------------------------------- drive
* env is a level that the search alters plus a ramp that starts at zero, so
* the operating point of each transient is the searched level. Muted, and
* every trim bit from a source that the search alters.
venv    base  0     dc 0.28
vramp   env   base  pwl(0 0 0.1m 0 1.6m -15m 4.6m 15m 7.6m -15m)
vmute   dmute 0     {vdd}
vb0     db0   0     0
vb1     db1   0     0
vb2     db2   0     0
vb3     db3   0     0
vb4     db4   0     0
vb5     db5   0     0
vb6     db6   0     0
vb7     db7   0     0

.save v(env) v(out) v(vdd) v(vcm)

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
* successive approximation at 27 C, then the trip read by ramps of 10 mV/ms
* up and down about it at 27, 0 and 70 C with the code held.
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
  tran 2u 7.6m 0 20u
  wrdata cmp_drift_27_$target v(env) v(out) v(vdd) v(vcm)
  option temp = 0
  tran 2u 7.6m 0 20u
  wrdata cmp_drift_0_$target v(env) v(out) v(vdd) v(vcm)
  option temp = 70
  tran 2u 7.6m 0 20u
  wrdata cmp_drift_70_$target v(env) v(out) v(vdd) v(vcm)
  option temp = 27
end
.endc

.end
