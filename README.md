# duiband

duiband is one channel of a nanowatt Gm-C filter bank in SKY130 (sky130A, `sky130_fd_pr`).
A single-ended audio signal passes a second-order bandpass centred on 1 kHz with a Q of 2,
and a peak detector turns the band into an envelope for a classifier that sleeps until the
band carries energy. The whole channel draws 0.360 uA with its reference (supply bench,
tt, every leaf extracted, CI run of commit 217e6c2). Every transconductor is a symmetric-diffuser OTA: a PMOS pair
whose sources are joined by two triode PMOS diffusers, with its output current divided by
series-parallel NMOS unit mirrors.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The channel meets every
row of the locked limits at every corner and over mismatch with every leaf drawn and
simulated from its extraction (the OTA core, the output mirrors, the bias tree and the
peak hold), and its Verilog-A model agrees with the transistors within 0.83 % in f0.
The crossings (section 5) ran with every leaf drawn. Three channels an octave apart (500 Hz, 1 kHz and
2 kHz) share one input and one bias tree in the bank of section 7, which meets its own
rows, the specification's limits carried to every channel, at the same three corners.
The datasheet is doc/datasheet.rst, and section 8 gives the verdict of each
configuration.

## 1. Block diagram

```
  vin ──▶ OTA_IN ÷4 ──▶ bp ◀── OTA_Q ÷4 (inn on bp)
                        │ ◀──────────── OTA_FB ÷2 ◀── lp   (lp on inn)
                        ├──▶ OTA_I ÷2 ──▶ lp ──▶ lp out
                        ├──▶ peak detector (OTA ÷1, diode rectifier, hold, leak) ──▶ env
                        └──▶ bp out
  C1 (8.5 pF MIM) from bp to vss, C2 (8.5 pF + 0.4 pF MIM) from lp to vss
  iref ──▶ bias_tree ──▶ a 10 nA tap for each OTA, vbn for the leak sink
```

The OTA core (`xschem/ota_core.sch`, drawn by `layout/ota_core.tcl`) has a local PMOS
diode on its tap, two 20 nA PMOS legs, a 0.5/18 um input pair and, between the pair
sources, two diffusers of five pair units in series (ratio 0.2), each in the n-well of
the pair device that shares its gate. The ratio comes from the sweep in
`doc/records/ratio_sweep.txt` (`make ratio-sweep`). Every leg and diode unit is a
self-cascode, the mirrors' turn-around is one too, and every bias tap is cascoded, which
holds Gm within 0.2 % from 1.62 to 1.98 V (gm bench at tt, slow_cold and fast_hot,
schematic).

## 2. Ports

The top cell `duiband` (`spice/duiband.spice`) has the following ports.

| port | direction | level | note |
|---|---|---|---|
| vdd  | supply | 1.62 to 1.98 V | |
| vss  | supply | 0 V | |
| iref | input  | 10 nA PTAT, sourced into the pin | 10 nA x T / 300.15 K |
| vcm  | input  | 0.28 V | signal ground, gates only |
| vin  | input  | vcm +- 0.1 V, +- 0.25 V overload | DC-coupled |
| bp   | output | vcm +- 0.12 V | bandpass, unbuffered, 50 fF load at most; +-222 mV, down to 0.058 V, at the 250 mV overload (datasheet, section 9) |
| lp   | output | vcm +- 0.12 V | lowpass, unbuffered, 50 fF load at most |
| env  | output | own idle level plus the envelope, 1 pF load in every testbench | idle level -41.9 to +33.7 mV from vcm (3 sigma, ac bench, 30 samples at tt, every leaf extracted) |

The idle level of env depends on the offsets of OTA_I and of the peak OTA, so a
classifier must store env at idle as its reference rather than compare env with vcm.
At power-up bp overshoots vcm while the loop starts and the peak hold keeps that crest,
so env starts higher than a full 1 kHz tone lifts it and falls back at the leak rate, for
longer than the release after a burst. env, and an idle level stored from it, are valid
only once env has settled.
No bench holds this power-up; the bias start-up row of section 3 times the tap
currents alone.

## 3. Results

Every figure below comes from the CI run of commit 217e6c2 (section 8), `signoff run
signoff/duiband.toml` with every leaf (ota_core, the output mirrors, the bias tree and
the peak hold) drawn and simulated from its Magic extraction, and the routes between
leaves as estimates in spice/. Figures of the model bench compare the Verilog-A model
with those transistors at the same corner. The corners are tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, 0 C, high R and C) and fast_hot (ff, 1.98 V, 70 C, low R and C).

The rows of the specification are held as follows.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| centre frequency | 750 to 1250 Hz | 972.2 Hz | 823.2 Hz (slow_cold), 1136.3 Hz (fast_hot) | ac |
| Q | 1.6 to 2.4 | 2.063 | 2.048 (slow_cold), 2.076 (fast_hot) | ac |
| Gm deviation over +-150 mV | 10 % | 0.91 % | 1.36 % (slow_cold) | gm |
| HD3, 1 kHz, 100 mV peak | -34 dBc (stretch -40) | -87.2 dBc | -71.9 dBc (fast_hot) | hd3 |
| supply current with iref | 1.0 uA (stretch 0.6) | 0.360 uA | tt only | supply |
| output noise, 300 Hz to 3 kHz | 500 uV rms | 247 uV rms | tt only | noise |
| OTA offset, divide by 4, 3 sigma | 50 mV | -33.7 to +36.1 mV | 50 samples at tt | offset |
| envelope rise, 1 kHz burst | 50 mV | 94.6 mV | 72.6 mV (slow_cold) | burst |
| rejection at 250 Hz, last period of the tone | 10 dB | 16.8 dB | 12.9 dB (slow_cold) | burst |
| rejection at 4 kHz, last period of the tone | 10 dB | 22.8 dB | 19.2 dB (fast_hot) | burst |
| ring-down after overload | 10 ms | 3.57 ms | 3.79 ms (slow_cold) | ringdown |
| bias start-up, tap currents within 5 % | 2 ms | 0.148 ms | 0.177 ms (slow_cold) | startup |
| model f0 against transistors | 5 % | 0.81 % | 0.83 % (fast_hot) | model |

At the start of a tone bp rings at f0, so over the whole 4 kHz tone env's crest is higher
and the rejection lower than these rows give.

The project adds the following rows of its own. The mismatch rows run at all three
corners, with fixed seeds.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| envelope release after the 1 kHz burst | 30 ms | 18.7 ms | 18.7 ms (tt) | burst |
| envelope ripple, last two periods of the 1 kHz burst | 10 mV | 4.62 mV | 5.68 mV (fast_hot) | burst |
| envelope attack to within 10 % of the rise | 5 ms | 2.28 ms | 2.28 ms (tt) | burst |
| model Q against transistors | 5 % | 2.05 % | 2.42 % (fast_hot) | model |
| model envelope rise against transistors, peak detector alone | 10 % | 0.28 % | 0.32 % (slow_cold) | model |
| model's own f0 | 750 to 1250 Hz | 964.3 Hz | 817.1 Hz (slow_cold), 1126.9 Hz (fast_hot) | model |
| model's own Q | 1.6 to 2.4 | 2.021 | 2.012 (slow_cold), 2.025 (fast_hot) | model |
| peak-detector step overshoot | 10 % | 0.0016 % | 0.0027 % (fast_hot) | peak_step |
| peak-detector settling to 2 % | 1 ms | 0.39 ms | 0.45 ms (slow_cold) | peak_step |
| Q, mean +- 3 sigma of 30 samples | 1.6 to 2.4 | 1.828 to 2.318 | 1.799 (slow_cold), 2.318 (tt) | ac |
| f0, mean +- 3 sigma of 30 samples | 750 to 1250 Hz | 920 to 1028 Hz | 775.6 to 873.2 Hz (slow_cold), 1081.0 to 1195.6 Hz (fast_hot) | ac |
| idle env against vcm, mean +- 3 sigma of 30 samples | +-50 mV | -41.9 to +33.7 mV | -42.7 to +34.5 mV (slow_cold) | ac |
| OTA phase at 1 kHz, divide by 2 and 4 | -1 deg | -0.45 and -0.45 deg | -0.47 and -0.47 deg (slow_cold) | ota_char |
| least leg V_SD during a full tone | 100 mV | | 166 mV (slow_cold, 10 samples) | headroom |
| lowest bp and lp during a full tone | 0.12 V | | 0.182 V and 0.193 V (slow_cold, 10 samples) | headroom |
| OTA offset, divide by 4, both ends, 3 sigma | +-50 mV | -33.7 to +36.1 mV | +36.6 mV (slow_cold) | offset |
| OTA offset, divide by 2, both ends, 3 sigma | +-50 mV | -31.2 to +29.2 mV | -32.2 mV (slow_cold) | offset |

Against the CI run of commit fae5efb, where the bias tree and the peak hold were
schematics, the drawn leaves and the longer rectifier (doc/failures.rst, entry 24) moved
f0 and Q by less than 0.2 %, lengthened the release by 4 % (18.7 against 17.9 ms at tt)
and shrank the ripple by 4 % (5.68 against 5.89 mV at fast_hot), because the extracted
hold carries 4.4 % more capacitance (entry 23). The extracted bias tree and peak hold
are new instances, 36 of them dummies in the tree, so every mismatch sample of the channel
is drawn anew: the idle env spread went from -35.7 to +29.9 mV to -41.9 to +33.7 mV at
tt, and the offsets' 3-sigma ends moved by up to 3 mV, about the sampling error of the
mean of 50 samples.

Against the run of commit 12173b5, which simulated the mirrors' schematics with their
estimated wire loads, the drawn mirrors lowered f0 by 0.2 % and raised Q by 0.5 % at tt,
added 0.03 deg of lag to the OTA phase at 1 kHz, lowered the envelope rise by 1 to 2 %
(72.4 against 73.8 mV at slow_cold), the low-side rejection at slow_cold from 13.1 to
12.9 dB and HD3 at fast_hot from -72.7 to -72.0 dBc, and shortened the attack at tt from
2.96 to 2.27 ms. The extracted mirrors are new devices and draw new mismatch samples, so
the 3-sigma ends moved by up to 17 Hz in f0 and 0.011 in Q, in both directions.

The five planted faults are caught in the same CI run. The diffuser cut to one unit in the
drawn core (signoff/duiband.toml) gives a Gm deviation of 23.2 to 29.7 % over the three
corners against the 10 % limit. The mirror generator and the mirror script with the
series depth and top count of their output legs swapped (signoff/duiband.toml) raise the
Q of both views together, so the model still agrees with the transistors, but the
model's own Q is 2.929 to 2.949 against 2.4. A diffuser well tied to the wrong source
fails lvs of signoff/ota_core.toml, the mirrors' leg rows taken in the wrong path order
fail lvs of signoff/mirrors.toml, and a tap unit's source strap left out of the bias
trees fails lvs of signoff/bias_hold.toml.

Two design targets are missed, although their rows are met. The divide-by-4 OTA offset is
36 mV at 3 sigma against a 25 mV target, because the mirror mismatch dominates it
(doc/failures.rst, entry 5). The centre frequency moves by -15.3 % and +16.9 % over the
corners against a 15 % target, because the kit's corners of cap_mim_m3_1 alone give -10
and +12.5 % (entry 6). With no mismatch the offset is 0.92 mV (divide by 4) and 1.31 mV (divide by 2) at tt,
and at most 1.17 and 1.66 mV at fast_hot (offset bench with `--samples 0`, schematic). The
systematic offset of the first cut came from the mirrors and is gone (entry 8).

The burst bench, the longest, takes 39 s at tt (`signoff sim`, one ngspice thread,
extracted core, commit 12173b5).
The sign-off run of signoff/duiband.toml, its planted faults included, took 170 s of wall
time and 1105 CPU-s in the CI run of commit 217e6c2 (section 8) on eight cores, and CI
prints both on every run.

## 4. Drawn cells

ota_core is drawn by `layout/ota_core.tcl` on the kit's Magic device generators, with
every unit of the schematic as its own device. The legs and the local diode stand in one
common-centroid row (dummy, A B A B, diode, diode, B A B A, dummy), each unit a column
of its 8/16 um device and its 8/4 um top. The two pair-and-diffuser groups sit below in
two n-wells tied to s1 and s2, drawn as mirror images, each 136.5 um2 as drawn.
`make core-layout` writes build/layout/ota_core.gds and its LEF, and `make layout-png`
draws the picture below and those of sections 4.1 to 4.3.

![ota_core layout](doc/ota_core_layout.png)

signoff/ota_core.toml signs off the drawn core alone (signoff run at commit a3f23ea,
verdict PASS): drc, lvs and pex pass, ota_core.area_um2 is 4135.2 um2 (111.3 x 37.2 um),
the extracted wiring is 565.4 fF, and the gm bench on the extracted core gives 0.45 to
1.36 % of Gm deviation at tt, slow_cold and fast_hot. The same figures, and a LEF that
passes the lef check, come from the CI run of commit fae5efb.

The table compares the extracted core with its schematic in the channel, from
`signoff sim signoff/duiband.toml ac ota_char --corner C --samples 0`, with and without
`--schematic`, at commit a29f02b. The well and wiring capacitance on s1 and s2 gives
phase lead, so Q falls slightly, as expected.

| corner | f0, extracted / schematic | Q, extracted / schematic | change of Q | phase, divide by 2, extracted / schematic | phase, divide by 4, extracted / schematic |
|---|---|---|---|---|---|
| tt | 974.17 / 975.10 Hz | 2.0500 / 2.0518 | -0.09 % | -0.416 / -0.439 deg | -0.415 / -0.438 deg |
| slow_cold | 824.66 / 825.34 Hz | 2.0360 / 2.0375 | -0.07 % | -0.431 / -0.456 deg | -0.435 / -0.456 deg |
| fast_hot | 1138.90 / 1140.10 Hz | 2.0607 / 2.0624 | -0.08 % | -0.390 / -0.418 deg | -0.388 / -0.417 deg |

### 4.1 Output mirrors

`layout/mirror.tcl` draws mirror_div1, _div2, _div4 and _div8, one cell a run, with the
division given by the Makefile (`make mirror-layout`). It holds the diode legs' and the
output legs' series depth and top count as separate numbers, as xschem/mirror_gen.py
does, so a script that disagrees with its generator fails lvs. Each path's legs stand in
one row of identical columns, two W=1, L=4 units in series under the W=2, L=2 tops, with
the output legs at the centroid of the diode legs (divide by 4: in in out in in) and a
dummy leg at each end. The d1 row above and the d2 row below are mirror images about the
PMOS turn-around, which lies on the cell's centre line in its own well, diode and output
units alternating, with a dummy at each end. Only the last top of a column has a gate
contact, and the gates of a column join through poly, because a contact on every unit
adds about 0.7 fF to d1 or d2. The picture shows the four cells, divide by 1 on the
left.

![mirror family layout](doc/mirror_layout.png)

signoff/mirrors.toml signs off the four cells (CI run of commit fae5efb, verdict PASS,
9 s): drc, lvs, pex and lef pass, and one row for each mirror judges the phase of
I(out) behind I(d2) - I(d1) at the highest centre frequency that uses it (mirror_phase
bench, inputs at 20 nA, out held at vcm). Each limit is the schematic's phase at
fast_hot less 0.5 deg, the lag that each loop OTA of ch2k may add before its Q over
mismatch reaches 2.4. The bench also prints the NMOS pole (d1 driven alone) and the
turn-around pole (d2 alone against d1 alone) as the single-pole equivalents of the phase
at 20 kHz. The schematic figures are from `signoff sim signoff/mirrors.toml mirror_phase
--corner C --schematic` on the same deck and schematics.

| mirror | frequency | limit | phase, extracted / schematic, tt | slow_cold | fast_hot | NMOS pole, extracted, tt | turn-around pole, extracted, tt |
|---|---|---|---|---|---|---|---|
| mirror_div1 | 2 kHz | -1.5 deg | -1.052 / -0.984 | -1.024 / -0.959 | -1.100 / -1.028 | 206 kHz | 115 kHz |
| mirror_div2 | 2 kHz | -1.65 deg | -1.226 / -1.143 | -1.195 / -1.115 | -1.281 / -1.194 | 176 kHz | 99.3 kHz |
| mirror_div4 | 1 kHz | -1.05 deg | -0.614 / -0.571 | -0.599 / -0.558 | -0.641 / -0.596 | 177 kHz | 98.1 kHz |
| mirror_div8 | 500 Hz | -1.0 deg | -0.521 / -0.482 | -0.511 / -0.473 | -0.547 / -0.506 | 106 kHz | 56.0 kHz |

The drawing adds 0.04 to 0.09 deg of lag. Two floors of the plan are missed on the
extraction, although every row is met: the NMOS poles of mirror_div2 and _div4 are 160 to
188 kHz over the corners against 200 kHz (184 and 186 kHz at tt already on the
schematic), and their turn-around poles 96.9 to 100.6 kHz against 100 kHz
(doc/failures.rst, entry 21). mirror_div8 carries half the current and serves the 500 Hz
channel, so its poles are half the others by design. The extraction puts 13.1, 17.1,
16.5 and 29.8 fF on d1 of the four cells, against 9 fF in the plan, most of it the gate
poly of the units themselves (entry 20).

### 4.2 Peak holds

`layout/peak_hold.tcl` draws peak_hold, peak_hold_500 and peak_hold_2k, the cell given
by the Makefile (`make hold-layout`). The four 35 um hold units stand as one 2 x 2 block
on a metal3 sheet that ties their bottom plates to vss, and their top plates rise into
a metal4 env bar along the top of the block. The leak stack is one column of units
beside the block, its gates joined in poly from unit to unit into one vbn line with a
single contact under the last unit, and its terminals zigzag down the column in metal1
to a substrate tap. The rectifier sits at the top corner, beyond the end of the env bar,
so that rect runs about 8 um to the cell edge and stays clear of env. The three cells
differ only in the stack (30 units of W=2, 36 of W=1 and 18 of W=2, all L=8).

![peak hold family layout](doc/peak_hold_layout.png)

signoff/bias_hold.toml judges each hold's droop: env falls for one period of the
channel's centre frequency from its level on the 100 mV tone, with rect held at vss and
vbn from a drawn tree under the 10 nA PTAT reference (hold_droop bench), since the leak
is a ratio of the stack to the tree's diode and tracks the corner only then. The limit
is at most the 10 mV ripple row and at least (rise - 5 mV)/30, so that env returns
within 5 mV of idle in the 30 periods of the release row, with the channel's least rise
at slow_cold. The 1 kHz hold is judged on both trees, and every row again over 30
mismatch samples at slow_cold and fast_hot (mean and 3 sigma). The table gives the
droop of the CI run of commit 217e6c2, extracted, against the schematic (`signoff sim
signoff/bias_hold.toml hold_droop --corner C --schematic` at commit 62980d8, the same
circuit).

| hold | period | limits | tt, extracted / schematic | slow_cold | fast_hot | 3 sigma over mismatch |
|---|---|---|---|---|---|---|
| peak_hold_500 | 2 ms | 2.34 to 10 mV | 4.09 / 4.28 | 3.09 / 3.22 | 6.61 / 6.95 | 3.01 to 7.02 |
| peak_hold on bias_tree | 1 ms | 2.25 to 10 mV | 5.10 / 5.33 | 4.06 / 4.23 | 7.38 / 7.76 | 3.95 to 7.64 |
| peak_hold on bias_bank | 1 ms | 2.25 to 10 mV | 5.10 / 5.33 | 4.06 / 4.23 | 7.38 / 7.76 | 3.94 to 7.57 |
| peak_hold_2k | 0.5 ms | 2.12 to 10 mV | 4.14 / 4.33 | 3.30 / 3.44 | 5.71 / 6.00 | 3.19 to 5.91 |

The drawn holds droop about 4.4 % less than their schematics because the extraction
puts 451.6 fF of wiring on env, most of it inside the kit's MIM array, where Magic counts
the metal4 strap over the bottom plate (doc/failures.rst, entry 23). The coupling from
rect to env is 0.056 fF of wiring in the extraction and 0.158 fF with the rectifier's own
overlap (hold_droop bench, extracted, tt), about 0.016 mV of ripple for rect's 1 V swing. The rectifier
is W=0.42, L=0.5, because at L=0.15 its off current from env gave one of 30 mismatch
samples of the 500 Hz hold 10.26 mV of droop at fast_hot (entry 24).

### 4.3 Bias trees

`layout/bias.tcl` draws bias_tree and bias_bank (`make bias-layout`). The units stand in
four active columns between two dummy columns, with a dummy row at each end. The eight
diode units form the centre rows, and each row pair above and below holds one tap in the
inner column pair and another in the outer pair, mirrored about the centre, so that
every tap's eight units are two quads at (+-x, +-y) about the diode. Drains face drains
and sources face a shared substrate tap column. Each active column's gates join in poly
down the column and take one contact in the centre gap, where vbn joins the four columns
in metal2. Each tap's drains meet on a metal2 track in its rows and climb on a metal3
trunk to its cascode. The cascodes and the cascode diode stand turned in one row above
the array, their gates joined in poly as the iref line. The map of bias_tree's upper
half is given below (D diode, d dummy); the lower half is its mirror image. bias_bank
has seventeen row pairs in the same pattern: fifteen OTA taps of eight units and three
comparator taps of four units (5 nA), each a single quad, with four filler units on vbn
in the one quad left over; its three comparator cascodes stand at the right end of the
cascode row.

```
d   d    d    d    d    d
d   in   pk   pk   in   d
d   q    i    i    q    d
d   fb   fb   fb   fb   d
d   i    q    q    i    d
d   pk   in   in   pk   d
d   D    D    D    D    d
```

![bias tree family layout](doc/bias_layout.png)

The drawing changes the capacitance of the gate lines, hence the start-up of the taps.
The tree_startup bench ramps vdd and iref over 100 us, every tap sinking from a
diode-connected pfet_01v8 pair like the core's local diode, and gives the time until
every tap stays within 5 % of its final current, against the 2 ms of the channel's and
the bank's start-up rows (CI run of commit 217e6c2, extracted, against `signoff sim
signoff/bias_hold.toml tree_startup --corner C --schematic` at commit 62980d8).
vbn carries 68.8 fF in bias_tree and 189.6 fF in bias_bank, about half of it coupling to
the tap nodes where their metal2 tracks cross the gate poly, and iref 6.1 and 13.6 fF
(`signoff extract`).

| tree | tt, extracted / schematic | slow_cold | fast_hot |
|---|---|---|---|
| bias_tree | 0.078 / 0.076 ms | 0.097 / 0.096 ms | 0.055 / 0.053 ms |
| bias_bank | 0.291 / 0.285 ms | 0.344 / 0.337 ms | 0.230 / 0.225 ms |

signoff/bias_hold.toml plants one layout fault, tap_source_open, which leaves out the
source strap of one unit of the third tap in layout/bias.tcl; lvs refuses both trees.

### 4.4 Cell list

Every leaf is drawn and listed below. Each script writes its GDS and LEF into
build/layout (`make layout`), each LEF passes signoff's lef check, and the area is
signoff's CELL.area_um2 from lvs (CI run of commit 217e6c2; bias_bank from `signoff run
signoff/bias_hold.toml` at commit d23cd6e, with its comparator taps). The device count is
what lvs matches (dummies dropped), with the devices drawn in brackets.

| cell | script | devices | area | size | LEF |
|---|---|---|---|---|---|
| ota_core | layout/ota_core.tcl | 32 (36) | 4135.2 um2 | 111.3 x 37.0 um | build/layout/ota_core.lef |
| mirror_div1 | layout/mirror.tcl | 80 (104) | 3189.3 um2 | 107.9 x 29.3 um | build/layout/mirror_div1.lef |
| mirror_div2 | layout/mirror.tcl | 72 (92) | 1727.6 um2 | 69.1 x 24.7 um | build/layout/mirror_div2.lef |
| mirror_div4 | layout/mirror.tcl | 62 (86) | 1182.9 um2 | 40.0 x 29.3 um | build/layout/mirror_div4.lef |
| mirror_div8 | layout/mirror.tcl | 102 (126) | 1612.8 um2 | 54.6 x 29.3 um | build/layout/mirror_div8.lef |
| peak_hold | layout/peak_hold.tcl | 35 (35) | 6354.6 um2 | 85.0 x 74.7 um | build/layout/peak_hold.lef |
| peak_hold_500 | layout/peak_hold.tcl | 41 (41) | 6354.6 um2 | 85.0 x 74.7 um | build/layout/peak_hold_500.lef |
| peak_hold_2k | layout/peak_hold.tcl | 23 (23) | 6354.6 um2 | 85.0 x 74.7 um | build/layout/peak_hold_2k.lef |
| bias_tree | layout/bias.tcl | 54 (90) | 2493.2 um2 | 56.1 x 44.0 um | build/layout/bias_tree.lef |
| bias_bank | layout/bias.tcl | 163 (247) | 5577.8 um2 | 56.1 x 98.7 um | build/layout/bias_bank.lef |

## 5. Crossings

`make crossings` (outside CI) runs gm, ota_char, ac with 30 mismatch samples, headroom
with 10, startup and supply at ten crossings of process, supply, temperature and R and C
that the CI corners do not cover, then the model bench and a 250 mV overload tone. The
records are doc/records/crossings.txt (every drawn leaf of the channel simulated from its
extraction: bias_tree, ota_core, the mirrors and peak_hold), doc/records/crossings_schematic.txt
(every leaf as a schematic) and doc/records/model_crossings.txt. All three ran on the
circuit of commit 12f3195, the extracted view first. The schematic and model records say
"tree with uncommitted changes" because the first record had already been written into
the tree; the circuit is the same.

Every row of the channel is met at every crossing in both views. On the extracted leaves
the 3-sigma ends of f0 (ac bench, 30 samples) reach 1213.4 Hz at ff_1v98_0c and 777.1 Hz
at ss_1v98_0c, and those of Q reach 2.375 at ff_1v98_0c, 1 % from the 2.4 limit (2.295
there on the schematic). The idle level of env spreads from -44.8 to +36.4 mV about vcm
at ss_1v62_70c (3 sigma), against -37.1 to +36.4 mV on the schematic. The model agrees
with the transistors within 0.65 to 0.93 % in f0 and 1.7 to 2.6 % in Q at every crossing.
The record's one miss is the model's envelope ripple on the 250 mV tone at sf_1v62_0c,
3.44 mV against 6.17 mV on transistors (-44.1 %), which stays on signoff/pending as
model_overload_ripple; `make crossings` exits with 1 on it.

C1 and C2 were scaled together from 24.5 to 24.54 um units earlier, by a ratio calculated
from the first runs on the extracted core, which lowered f0 by 0.3 % and gave both ends of
f0 the same margin to the limits.

## 6. Channel model

The Verilog-A model (`model/ota.va`, `model/rectifier.va`, `model/leak.va`, compiled by
OpenVAF with `make model`) is the channel's behavioural view for system work and for
records too long for CI. `model/duiband_model.spice` wires the model's OTAs, node
capacitors, rectifier, hold capacitor and leak as `spice/` wires the transistors.

| block | law | fitted from (block runs at the corner) |
|---|---|---|
| OTA, divide by 1, 2 and 4 | k imax tanh(p(vd) / imax), p odd to the fifth power with a slope that cannot change sign, k a leg factor of each gate's level, halves (k imax +- i) / 2 each cut off as 1 - exp(-x/V) at its rail, one pole, g_out, C_in and C_out | +-0.6 V ramps of inp and of inn, output ramp from 0 V to vdd, five-point g_out sweep, AC at 1 kHz |
| node capacitors | ideal C | every cap_mim_m3_1 size simulated and counted by its instances, wire loads of the netlist |
| rectifier | weak-inversion NMOS, forward minus reverse term | DC sweeps of peak_hold's rectifier at four env levels |
| hold and leak | ideal C, il tanh(v / vl) + gl v | peak_hold with rect at vss, env from 0 to 0.75 V |

The command bench `model` (`duiband/model_bench.py`) runs these block decks through the
corner's header and netlist, so the extracted core is in them, fits the parameters, and
simulates the model channel and the transistor channel with the same AC deck, and the
peak detector alone on a 5 ms, 1 kHz tone in both views. A fit at its bound or over its
stated residual fails the bench. The table gives its figures in the run of commit
12173b5. The law of each OTA gained its leg factors afterwards (doc/failures.rst, entry
18), which moved no figure of the table by more than 0.02 points (`signoff sim
signoff/duiband.toml model --corner C` at commit 9ab93b1).

| corner | f0, extracted / model | Q, extracted / model | env rise, extracted / model | C at bp and lp, model | Gm / (2 pi f0), extracted |
|---|---|---|---|---|---|
| tt | 974.2 / 966.5 Hz | 2.050 / 2.015 | 94.86 / 95.02 mV | 9.037 and 9.106 pF | 8.980 pF |
| slow_cold | 824.7 / 818.8 Hz | 2.036 / 2.006 | 94.32 / 94.52 mV | 10.109 and 10.219 pF | 10.069 pF |
| fast_hot | 1138.9 / 1129.6 Hz | 2.061 / 2.018 | 95.10 / 95.21 mV | 8.024 and 8.055 pF | 7.954 pF |

The model's node capacitance is about 1 % above what the transistors' f0 implies, so its
f0 is 0.7 to 0.8 % low at every corner. Its Q is 1.4 to 2.1 % low. Over a 20 ms burst at
tt its rise, release and rejection agree with the extracted transistors within 6.5 %
(doc/records/envelope_amplitude.txt, commit 797e3ed), but its
ripple and attack are 13.6 and 23.2 % short (doc/failures.rst, entry 17), so the
datasheet gives those two from the transistors alone.

`make crossings` also runs the model bench at the ten crossings of section 5
(doc/records/model_crossings.txt, commit 7fd2d12, extracted). Every model row is met at
every crossing, with f0 within 0.89 % and Q within 2.28 % of the transistors. A 250 mV,
1 kHz tone at sf, 1.62 V and 0 C agrees within 1.9 % in rise, attack, release and the
extremes of bp, but the model's ripple is 44.9 % short there, and the record lists it as
a miss.

`make model-records` runs the model over tone frequency and amplitude, and
doc/records/envelope_frequency.txt and envelope_amplitude.txt keep the results beside
transistor runs at tt. `make plots` draws the datasheet's figures.

## 7. Three-channel bank

`spice/duiband_bank.spice` puts three channels an octave apart on one input and one
bias tree. Every channel has duiband's OTA core and duiband's C1 and C2, so f0 is set by
the output division of its loop OTAs alone, and Q, gain and the octave ratios are ratios
of identical legs. The 1 kHz channel is duiband's biquad and peak detector unchanged.

```
                ┌──▶ ch500: OTA_IN ÷8, OTA_Q ÷8, OTA_FB ÷4, OTA_I ÷4, C1, C2 ──▶ bp_500, lp_500
                │           peak detector, leak of 36 units W=1 L=8 ────────────▶ env_500
  vin (10 kΩ) ──┼──▶ ch1k : duiband's biquad (÷4, ÷4, ÷2, ÷2), C1, C2 ─────────▶ bp_1k, lp_1k
                │           duiband's peak detector, leak of 30 units W=2 L=8 ──▶ env_1k
                └──▶ ch2k : OTA_IN ÷2, OTA_Q ÷2, OTA_FB ÷1, OTA_I ÷1, C1, C2 ──▶ bp_2k, lp_2k
                            peak detector, leak of 18 units W=2 L=8 ────────────▶ env_2k
  iref ──▶ bias_bank ──▶ fifteen cascoded 10 nA taps, three 5 nA comparator taps, vbn
  each tap through its channel's chan_gate; each env into its channel's env_cmp ──▶ cmp
```

The new leaves are xschem/mirror_div8.sch (xschem/mirror_gen.py), xschem/bias_bank.sch
(typed out by the script of bias_tree) and the peak holds of ch500 and ch2k
(xschem/peak_hold_gen.py), each drawn as section 4 describes. The ports are
vdd, vss, iref, vcm, vin, then bp, lp and env of each channel, at the levels of section 2.

The envelopes are constant-Q: each leak scales with its channel's f0, so ripple, attack
and release are about the same in periods of the channel's centre, and the release row is
30 periods (60, 30 and 15 ms). ch500's leak is a stack of W=1 units, because the junctions
of a stack of W=2 units leak to vss at 70 C and made ch500 ripple 8.7 % of its rise at
fast_hot (bank_tone_500, extracted core, circuit of commit 98a1633; doc/failures.rst,
entry 19; doc/records/leak_stack.txt, `make leak-stack`).

Every tap's cascode holds its drain current against the swing of the OTA it feeds, and
the diode's gate line carries only DC, so the 250 mV overload of one channel does not
reach the others: the mean tap current of every ch500 and ch2k OTA moves by 5.6e-5 %
at most during a 250 mV, 1 kHz tone, against the 1 % row (bank_overload at fast_hot,
every leaf extracted, the run of the table below).

Every figure below comes from `signoff run signoff/bank.toml` in the CI run of commit
217e6c2 (section 8), which ended in SIGNOFF PASS with 44 of 44 rows met and its planted
fault caught (ch2k's OTA_Q given ÷1, which bank_ac's Q row of ch2k finds at 1.023 to
1.036). Every leaf of the bank (ota_core, the four output mirrors, bias_bank and the three
peak holds) is drawn and simulated from its Magic extraction, with the routes between
leaves as estimates in spice/. A mismatch row gives the 3-sigma ends of 30 samples (50 for the offset of the
÷8 OTA) at each corner. The tone benches drive a 100 mV-peak tone through 10 kOhm; each
off-centre deck also runs the judged channel's own 20 ms centre tone, and a rejection
is the ratio of the two envelope rises, each the crest of env over its idle level in the
last period of the tone (section 3).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre_frequency_500 | 375 to 625 Hz | 487.5 | 412.8 | 569.7 |
| centre_frequency_1k | 750 to 1250 Hz | 972.2 | 823.2 | 1136.3 |
| centre_frequency_2k | 1500 to 2500 Hz | 1930.6 | 1636.9 | 2254.2 |
| quality_factor_500 | 1.6 to 2.4 | 2.011 | 2.004 | 2.017 |
| quality_factor_1k | 1.6 to 2.4 | 2.063 | 2.048 | 2.076 |
| quality_factor_2k | 1.6 to 2.4 | 2.120 | 2.100 | 2.140 |
| centre_frequency_500_mismatch | 375 to 625 Hz | 456.8 to 515.5 | 385.0 to 438.2 | 537.1 to 599.8 |
| centre_frequency_1k_mismatch | 750 to 1250 Hz | 926.1 to 1022.0 | 781.5 to 868.0 | 1087.6 to 1189.4 |
| centre_frequency_2k_mismatch | 1500 to 2500 Hz | 1814.3 to 2028.3 | 1530.6 to 1725.2 | 2132.9 to 2355.5 |
| quality_factor_500_mismatch | 1.6 to 2.4 | 1.762 to 2.239 | 1.739 to 2.246 | 1.789 to 2.225 |
| quality_factor_1k_mismatch | 1.6 to 2.4 | 1.823 to 2.320 | 1.793 to 2.318 | 1.857 to 2.313 |
| quality_factor_2k_mismatch | 1.6 to 2.4 | 1.905 to 2.316 | 1.871 to 2.307 | 1.942 to 2.317 |
| coverage_dip | at most 6 dB | 4.605 | 4.609 | 4.606 |
| envelope_rise_500 | at least 50 mV | 96.51 | 75.19 | 88.03 |
| envelope_ripple_500 | at most 10 mV | 4.189 | 3.122 | 5.427 |
| envelope_attack_500 | at most 10 ms | 4.485 | 2.611 | 4.295 |
| envelope_release_500 | at most 30 periods | 24.01 | 24.27 | 13.48 |
| hd3_500 | at most -34 dBc | -88.36 | -78.29 | -74.87 |
| rejection_500_low | at least 10 dB | 16.91 | 13.09 | 17.60 |
| rejection_500_high | at least 10 dB | 20.14 | 20.35 | 17.21 |
| envelope_rise_1k | at least 50 mV | 94.60 | 72.55 | 86.10 |
| envelope_ripple_1k | at most 10 mV | 4.618 | 3.527 | 5.675 |
| envelope_attack_1k | at most 5 ms | 2.277 | 1.364 | 2.170 |
| envelope_release_1k | at most 30 periods | 18.67 | 17.55 | 11.56 |
| hd3_1k | at most -34 dBc | -88.09 | -79.64 | -72.09 |
| rejection_1k_low | at least 10 dB | 16.80 | 12.87 | 17.47 |
| rejection_1k_high | at least 10 dB | 22.81 | 24.00 | 19.18 |
| envelope_rise_2k | at least 50 mV | 91.96 | 68.76 | 83.98 |
| envelope_ripple_2k | at most 10 mV | 4.080 | 3.030 | 4.731 |
| envelope_attack_2k | at most 5 ms | 1.639 | 1.186 | 1.582 |
| envelope_release_2k | at most 30 periods | 22.43 | 20.48 | 14.73 |
| hd3_2k | at most -34 dBc | -81.02 | -76.76 | -68.02 |
| rejection_2k_low | at least 10 dB | 16.81 | 12.75 | 17.41 |
| rejection_2k_high | at least 10 dB | 29.91 | 36.75 | 23.54 |
| ringdown_500 | at most 10 ms | 5.004 | 5.901 | 4.286 |
| ringdown_1k | at most 10 ms | 2.516 | 2.966 | 2.156 |
| ringdown_2k | at most 10 ms | 1.271 | 1.496 | 1.091 |
| bias_startup | at most 2 ms | 0.551 | 0.634 | 0.436 |
| bias_coupling | at most 1 % | 1.6e-6 | 2.9e-6 | 5.6e-5 |
| supply_current | at most 1.2 uA | 1.090 | row at tt | row at tt |
| output_noise_500 | at most 500 uV rms | 257.9 | row at tt | row at tt |
| output_noise_1k | at most 500 uV rms | 247.2 | row at tt | row at tt |
| output_noise_2k | at most 500 uV rms | 276.6 | row at tt | row at tt |
| ota_offset_div8 | -50 to 50 mV | -35.78 to 34.95 | -36.72 to 35.03 | -35.85 to 35.87 |

The least margins are ch1k's and ch2k's Q over mismatch (2.320 at tt and 2.317 at
fast_hot against 2.4), the low ends of f0 over mismatch at slow_cold (385.0 Hz against
375 Hz for ch500 and 1530.6 Hz against 1500 Hz for ch2k) and the low-side rejections at
slow_cold (12.8 to 13.1 dB against 10 dB). Against the CI run of commit fae5efb, where
bias_bank and the peak holds were schematics, the nominal f0 and Q moved by less than
0.2 %, the releases grew by about 4 % and the ripples fell by 4 to 5 %, because the
extracted holds carry 4.4 % more capacitance (doc/failures.rst, entry 23), and the 3-sigma
ends moved by up to 17 Hz in f0 and 0.05 in Q, because the extracted bias_bank draws new
mismatch samples. The bank's sign-off took 754 s of wall time and 5777 CPU-s in CI
(section 8), against the 15 minutes estimated in the architecture (section 9.4). Each of
its 93 AC runs solves the operating point once, which takes about 1300 iterations of gmin
stepping, and every deck but the noise deck solves with KLU (doc/failures.rst, entry 22).

### 7.1 Modes

Each channel of the bank can be turned off, and each carries a comparator on its envelope
that will wake the platform, so that nothing else has to watch the three envelopes. The
comparator is trimmed to its own env's idle level by a search with the channel's input
cut off, and a shared threshold is added on top. The logic that will drive the mode
inputs, wake_ctrl, comes next; until then the benches drive en, mute, thr and the trim
codes themselves.

```
            en_c, mute_c                       thr1 thr0 (shared)   trim_c[7:0]
                 │                                   │                │
  bias_bank ──▶ chan_gate (six soft tap switches) ──▶ OTA_IN, OTA_Q, OTA_FB, OTA_I, peak OTA
                 │   parking follower: bp, lp to vcm while off          │
                 └──▶ comparator tap ──▶ env_cmp (env against vcm + trim + threshold) ──▶ cmp_c
                                                        ▲                         │
                                                       env_c              wake_ctrl (to come)
```

The top cell gains the following ports, with bit 0 of every vector for ch500, ch1k or
bit 0 of a trim code first.

| port | direction | level | note |
|---|---|---|---|
| en_500, en_1k, en_2k | input | 0 or vdd | 1 turns the channel on, with a soft start of up to 4.3 ms. Hold en low for 40 ms after the supply is up (the off time from which the settling rows start) before raising it. With en high through power-up, or raised 2 ms after the supply is up, there is no soft start and the comparators go high with no input; no bench holds this sequence |
| mute_500, mute_1k, mute_2k | input | 0 or vdd | 1 cuts OTA_IN's tap and turns the comparator's threshold and hysteresis off, for the trim search |
| thr0, thr1 | input | 0 or vdd | threshold code, shared and static; code 10 is the default |
| trim_500_0 to _7, trim_1k_0 to _7, trim_2k_0 to _7 | input | 0 or vdd | trim code of each comparator, a higher code raises the trip |
| cmp_500, cmp_1k, cmp_2k | output | 0 or vdd | high while env is over the trip, low while the channel is off; asynchronous |
| vcm | input | 0.28 V | now takes charge at a mode change; the mode benches drive it through 1 MOhm with 20 pF |

chan_gate (xschem/chan_gate.sch, from xschem/chan_gate_gen.py, 43 devices) puts a PMOS
switch in each of the channel's six taps, in a well of its own on its itap, because an
OTA's itap sits only 0.65 V over vss at slow_cold. The switches' gates are ramps, MOS
capacitors charged and discharged by about 0.5 nA copied from vbn, so each OTA turns on
and off over 2 to 4 ms and the charge that its inputs on vcm take (0.4 to 0.6 pC a
channel) reaches vcm as a current of well under a nanoampere (doc/failures.rst, entry 26).
OTA_IN's switch has a ramp of its own, driven by mute as well as en. While the channel is
off a five-transistor follower on vbn holds bp at vcm from the rails and a switch ties lp
to bp, so vcm only sees a gate; it draws about 1.4 nA while the channel is off and
nothing while it is on.

env_cmp (xschem/env_cmp.sch, from xschem/env_cmp_gen.py) folds its 5 nA tap through a
PMOS diode into a PMOS pair with its env units against its vcm units on an NMOS mirror,
and a common-source stage with a 1 nA load drives cmp, so no branch draws more than its
bias while env moves slowly. The trim is a current DAC of trim units steered between the
two sides of the load, five binary bits and a thermometer of seven 32-unit segments for
the top three, so that no carry compares large groups. The threshold takes vcm-side pair
units away at their sources (a ratio, so it does not depend on the trim code), and the
hysteresis adds env-side units while cmp is high; mute turns both off. Each group of
identical units is one device with mult set to its count (doc/failures.rst, entry 27).

The trim span is judged in two parts. The bank's rows envelope_idle_spread_500, _1k and
_2k hold each env's idle level within 50 mV of vcm (bank_ac, 30 samples, three corners,
every OTA with mismatch), and the trim span rows of signoff/modes.toml hold the
comparator's trip at codes 0 and 255 at least 60 mV from vcm over its own mismatch, so
that the span reaches 10 mV beyond any idle level that the bank passes. A direct run on
the whole bank (modes_trim, no row) reads each env's idle level and its comparator's trips
at codes 0 and 255 in one run; it costs about two minutes a run.

The rows of signoff/modes.toml that need no logic are listed below. The comparator's
rows come from a sign-off run of signoff/modes.toml at commit 7eb62f4 (env_cmp alone,
schematic, 30 samples at each corner, 3-sigma ends), the bank's rows from an earlier run
at commit 618acee, whose comparator differed only in the stacking of its trim feed
(schematic mode leaves in the extracted bank, vcm through 1 MOhm with 20 pF). Neither
run is a CI run.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| trim_span_low (3 sigma end) | at most -60 mV | -72.0 | -71.8 | -75.7 | cmp_trim |
| trim_span_high (3 sigma end) | at least 60 mV | 68.9 | 68.2 | 73.0 | cmp_trim |
| trim_step (3 sigma end) | at most 2 mV | 1.50 | 1.46 | 1.58 | cmp_trim |
| hysteresis | at least 10 mV | 13.1 | 13.0 | 13.8 | cmp_trim |
| trim_drift_cold, trim_drift_hot (3 sigma ends) | -10 to 10 mV | -4.5 to +3.2 / -3.8 to +4.2 | row at tt | row at tt | cmp_drift |
| tap_switch | at most 1 % | 1.1e-5 | 0.0016 | 5.7e-6 | modes_supply |
| settle_after_enable_500 / _1k / _2k | 60 / 30 / 15 ms | 10.1 / 5.4 / 4.5 | 11.3 / 6.6 / 4.4 | 7.1 / 4.0 / 3.2 | modes_enable |
| mode_change_env_off / _on: env_2k - vcm, ch500 changed during its 500 Hz tone | at most 1.5 mV | 0.006 / 0.019 | 0.039 / 0.169 | 0.58 / -0.41 | modes_change |
| mode_change_vcm_off / _on | at most 2 mV | 0.57 / 0.52 | 0.73 / 0.73 | 0.29 / 0.81 | modes_change |
| supply_all_on | at most 1.2 uA | 1.133 | row at tt | row at tt | modes_supply |
| supply_500_alone / _1k / _2k | 345 / 375 / 435 nA | 350.3 / 376.4 / 436.3, missed | row at tt | row at tt | modes_supply |
| supply_all_off | at most 20 nA | 17.5 | row at tt | row at tt | modes_supply |
| comparator_current | at most 15 nA | 14.4 | row at tt | row at tt | modes_supply |

In silence, a change of ch1k moves a listening channel's env - vcm by more than the
mode_change_env figures.

The comparator's default threshold is 33.6 mV over its muted trip at tt (27.8 to 40.3 mV
at 3 sigma over its own mismatch at the three corners), its own offset has a sigma of
2.2 to 2.3 mV, and it decides in about 67 us on a 20 mV/ms ramp (cmp_trim). Its hysteresis
over mismatch reaches down to 9.8 mV at 3 sigma, under the 10 mV that the row holds at the
nominal. The three single-channel supply rows are missed by 1.3 to 5.3 nA and stand on
signoff/pending (doc/failures.rst, entry 28). The planted fault of the modes swaps
env_cmp's two inputs in its generator and schematic. In the run at commit 7eb62f4 it made the
block bench's post stop without a figure, which signoff does not count as a catch, so the
bench now reports the comparator's polarity and a row holds it; no finished run has seen
the fault caught by that row yet.
The rows that need wake_ctrl (the threshold after its own search, wake, two octaves, the
disabled channel, the mode change's flag, enable during a tone and in silence, the logic
bench, the flow and the logic's current) stand on signoff/pending, each by name.

## 8. Sign-off status

With the mode leaves in the bank, CI (`.ci/run`) was started on a fresh clone of commit
7eb62f4 beside a copy of `../shared`, with an empty HOME, under `/usr/bin/time`, on the 8
cores of this machine. It built every leaf and drew every drawn one, ran `make burst`
(every burst row met at tt, the same figures as in section 3) and the 225 measurement,
fit, bank and mode tests, which passed, and was still in the bank's sign-off when this was written. Its
verdicts are therefore not quoted here. The bank's tone decks took 390 to 1010 s a run in
that run, against about 100 to 160 s before the mode leaves (doc/failures.rst, entry 30),
so the whole CI no longer fits 30 minutes and 3 CPU-hours; it stands on signoff/pending
as ci_time.

signoff/modes.toml was run whole in the working tree at commit 7eb62f4, beside the CI
run; section 7.1 quotes its comparator rows. It had not finished its bank transients and
its planted fault when this was written, so its verdict is not quoted either.

The last CI run that finished is that of commit 5ff3559, before the mode leaves. It
exited with 0 after 1055 s of wall time and 7523 CPU-s (2.09 CPU-hours), with every
configuration in SIGNOFF PASS and every planted fault caught. The wall and CPU time of
each configuration are those that the Makefile prints (bash's `time` over `signoff run`).

| configuration | rows and faults | wall time | CPU time |
|---|---|---|---|
| signoff/bank.toml | 44 of 44 rows, 1 planted fault caught | 774 s | 5905 s |
| signoff/bias_hold.toml | DRC, LVS, extraction, LEF and 10 of 10 rows, 1 planted fault caught | 32 s | 216 s |
| signoff/duiband.toml | 33 of 33 rows, 2 planted faults caught | 196 s | 1296 s |
| signoff/mirrors.toml | DRC, LVS, extraction, LEF and 4 of 4 rows, 1 planted fault caught | 10 s | 28 s |
| signoff/ota_core.toml | DRC, LVS, extraction, LEF of ota_core, mirror_div2 and bias_tree, 2 of 2 rows, 1 planted fault caught | 20 s | 52 s |

signoff/bias_hold.toml with the 18-tap bias_bank ended in SIGNOFF PASS at commit d23cd6e
(`signoff run` on two cores, 11 of 11 rows, the planted fault caught), and the channel's
bias_tree is unchanged: its GDS is the same by a KLayout XOR, and its schematic, LEF and
extraction are identical. duiband's channel is unchanged.

`signoff/pending` holds the rows of signoff/modes.toml that need wake_ctrl or its flow,
the three single-channel supply rows that are missed (doc/failures.rst, entry 28), the
CI time, the drawing of the mode leaves and of the tops, the bank's model netlist and its
envelope record (section 9.5 of the plan, later work), and the channel model's ripple on
the 250 mV tone at sf, 1.62 V, 0 C, which no row judges (section 6).

## 9. Commands

The first command builds the leaf netlists and draws every drawn leaf, then runs the
whole channel's tone bursts at tt and prints the envelope figures; CI runs it first on
its clean checkout. The second runs one bank bench at one corner on what the first
built. The third runs the
measurement tests and the whole sign-off, as CI does. The next two write the GDS and LEF
of the drawn cells and compile the model. The last seven run outside CI: the crossings take about
half an hour on four cores for each view, the model records a few minutes, the plots,
which install matplotlib in `build/venv`, about five minutes, and the ratio sweep, the
pfet_01v8 kink, the leak stacks and the share of bp in env a few minutes each; each
writes its record in doc/records.

```
make burst
signoff sim signoff/bank.toml bank_tone_1k --corner tt
make test
make layout
make model
make crossings
make model-records
make plots
make ratio-sweep
make kink
make leak-stack
make env-coupling
```

`make test` needs `signoff`, the project's sign-off tool, together with ngspice, xschem,
Magic, OpenVAF, the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest. `.ci/run` installs
the Python packages in `build/venv` and then runs `make test`.

## 10. Layout of the repository

| folder | content |
|---|---|
| xschem/   | leaf schematics, and the scripts that generate the regular ones |
| spice/    | hand-written levels above the leaves, and estimated routes between leaves |
| layout/   | Magic scripts of the drawn cells, their shared drawing primitives, and the script of their pictures |
| model/    | Verilog-A laws of the channel model and its netlist |
| benches/  | ngspice testbenches, one for each row group, and the model bench's block decks in benches/model |
| duiband/  | measurements run after the benches, the model fits and the model bench (Python) |
| tests/    | measurement tests, with synthetic cases in tests/cases |
| sweeps/   | design sweeps and the crossings, recorded in doc/records |
| signoff/  | sign-off configurations of the channel, the bank and each drawn family (core, mirrors, bias trees and peak holds), locked limits and the pending list |
| doc/      | datasheet, design review, design failures, records, plots and the layout pictures, with doc/plots.py |

The symmetric diffuser follows the Krummenacher linearized OTA as described in
"Design of an operational transconductance amplifier for the implementation of analog
filters used in firearm gunshot detection" (licentiate project, School of Electronic
Engineering, Costa Rica Institute of Technology, 2010), sections 2.5.4 and 5.2.
