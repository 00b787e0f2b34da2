* ------------------------------------------------------------------------------
* burst_tone.sp
* Envelope of the transistor channel for a list of tone bursts
* ------------------------------------------------------------------------------

.include ../channel.spice

* 20 ms tone from 1 ms, as in the burst bench
.param amplitude = 0.1
.param ftone = 1k
bsig   src  0    v = 0.28 + amplitude * sin(2 * pi * ftone * (time - 1m)) * (time > 1m) * (time < 21m)

.save v(env) v(bp)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set noaskquit

* one tone for each column, written to burst_N.txt
compose amplitudes values 0.1 0.1 0.1
compose frequencies values 1000 250 4000
compose stops values 61m 21m 21m

* Each tone starts again from the operating point. The step is a hundredth
* of the period, at most 20 us, so the crest of env is resolved at 10 kHz.
let tone = 0
let tones = length(frequencies)
while tone < tones
  * ngspice can't index a list of one, so a single tone is read whole
  if tones > 1
    let level = amplitudes[tone]
    let frequency = frequencies[tone]
    let tstop = stops[tone]
  else
    let level = amplitudes
    let frequency = frequencies
    let tstop = stops
  end
  let step = 0.01 / frequency
  if step > 20u
    let step = 20u
  end
  alterparam amplitude = $&level
  alterparam ftone = $&frequency
  reset
  tran $&step $&tstop 0 $&step
  set name = burst_$&tone
  wrdata {$name}.txt v(env) v(bp)
  let tone = tone + 1
end
.endc

.end
