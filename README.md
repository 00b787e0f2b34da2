# duiband

duiband is one channel of a nanowatt Gm-C filter bank in SKY130 (sky130A, `sky130_fd_pr`).
A single-ended audio signal passes a second-order bandpass centred on 1 kHz with a Q of 2,
and a peak detector turns the band into an envelope for a classifier that sleeps until the
band carries energy. The whole channel draws 0.360 uA with its reference (supply bench,
tt, extracted OTA core). Every transconductor is a symmetric-diffuser OTA: a PMOS pair
whose sources are joined by two triode PMOS diffusers, with its output current divided by
series-parallel NMOS unit mirrors.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The channel meets every
row of the locked limits at every corner, over mismatch and at the crossings, with the OTA
core drawn and extracted in every OTA, and its Verilog-A model agrees with the
transistors within 0.81 % in f0. Three channels an octave apart (500 Hz, 1 kHz and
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
| env  | output | own idle level plus the envelope, 1 pF load in every testbench | idle level -36.1 to +35.8 mV from vcm (3 sigma, ac bench, 30 samples at tt, extracted core) |

The idle level of env depends on the offsets of OTA_I and of the peak OTA, so a
classifier must store env at idle as its reference rather than compare env with vcm.

## 3. Results

Every figure below comes from the run `signoff run signoff/duiband.toml` of commit
12173b5, with the drawn ota_core extracted by Magic in every OTA and the other leaves as
xschem netlists with junction areas and estimated wire loads. Figures of the model bench
compare the Verilog-A model with those transistors at the same corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C,
high R and C) and fast_hot (ff, 1.98 V, 70 C, low R and C).

The rows of the specification are held as follows.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| centre frequency | 750 to 1250 Hz | 974.2 Hz | 824.7 Hz (slow_cold), 1138.9 Hz (fast_hot) | ac |
| Q | 1.6 to 2.4 | 2.050 | 2.036 (slow_cold), 2.061 (fast_hot) | ac |
| Gm deviation over +-150 mV | 10 % | 0.91 % | 1.36 % (slow_cold) | gm |
| HD3, 1 kHz, 100 mV peak | -34 dBc (stretch -40) | -86.3 dBc | -72.7 dBc (fast_hot) | hd3 |
| supply current with iref | 1.0 uA (stretch 0.6) | 0.360 uA | tt only | supply |
| output noise, 300 Hz to 3 kHz | 500 uV rms | 247 uV rms | tt only | noise |
| OTA offset, divide by 4, 3 sigma | 50 mV | -35.3 to +33.1 mV | 50 samples at tt | offset |
| envelope rise, 1 kHz burst | 50 mV | 95.5 mV | 73.8 mV (slow_cold) | burst |
| rejection at 250 Hz | 10 dB | 16.9 dB | 13.1 dB (slow_cold) | burst |
| rejection at 4 kHz | 10 dB | 21.1 dB | 18.0 dB (fast_hot) | burst |
| ring-down after overload | 10 ms | 3.55 ms | 3.78 ms (slow_cold) | ringdown |
| bias start-up | 2 ms | 0.145 ms | 0.171 ms (slow_cold) | startup |
| model f0 against transistors | 5 % | 0.79 % | 0.81 % (fast_hot) | model |

The project adds the following rows of its own. The mismatch rows run at all three
corners, with fixed seeds.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| envelope release after the 1 kHz burst | 30 ms | 18.1 ms | 18.1 ms (tt) | burst |
| envelope ripple, last two periods of the 1 kHz burst | 10 mV | 4.93 mV | 5.93 mV (fast_hot) | burst |
| envelope attack to within 10 % of the rise | 5 ms | 2.96 ms | 2.96 ms (tt) | burst |
| model Q against transistors | 5 % | 1.73 % | 2.06 % (fast_hot) | model |
| model envelope rise against transistors, peak detector alone | 10 % | 0.17 % | 0.20 % (slow_cold) | model |
| model's own f0 | 750 to 1250 Hz | 966.5 Hz | 818.8 Hz (slow_cold), 1129.6 Hz (fast_hot) | model |
| model's own Q | 1.6 to 2.4 | 2.015 | 2.006 (slow_cold), 2.018 (fast_hot) | model |
| peak-detector step overshoot | 10 % | below 0.0001 % | below 0.0001 % (slow_cold) | peak_step |
| peak-detector settling to 2 % | 1 ms | 0.39 ms | 0.46 ms (slow_cold) | peak_step |
| Q, mean +- 3 sigma of 30 samples | 1.6 to 2.4 | 1.860 to 2.257 | 1.834 (slow_cold), 2.257 (tt) | ac |
| f0, mean +- 3 sigma of 30 samples | 750 to 1250 Hz | 912 to 1032 Hz | 768.6 to 877.1 Hz (slow_cold), 1073.0 to 1200.8 Hz (fast_hot) | ac |
| idle env against vcm, mean +- 3 sigma of 30 samples | +-50 mV | -36.1 to +35.8 mV | -36.8 to +36.5 mV (slow_cold) | ac |
| OTA phase at 1 kHz, divide by 2 and 4 | -1 deg | -0.42 and -0.41 deg | -0.43 and -0.44 deg (slow_cold) | ota_char |
| least leg V_SD during a full tone | 100 mV | | 162 mV (slow_cold, 10 samples) | headroom |
| lowest bp and lp during a full tone | 0.12 V | | 0.173 V and 0.196 V (slow_cold, 10 samples) | headroom |
| OTA offset, divide by 4, both ends, 3 sigma | +-50 mV | -35.3 to +33.1 mV | -36.0 mV (slow_cold) | offset |
| OTA offset, divide by 2, both ends, 3 sigma | +-50 mV | -27.7 to +30.1 mV | +30.9 mV (fast_hot) | offset |

The three planted faults are caught in the same runs. The diffuser cut to one unit in the
drawn core (signoff/duiband.toml) gives a Gm deviation of 23.2 to 29.7 % over the three
corners against the 10 % limit. The mirror generator with the series depth and top count
of its output legs swapped (signoff/duiband.toml) raises the Q of both views together, so
the model still agrees with the transistors, but the model's own Q is 2.919 to 2.934
against 2.4. A diffuser well tied to the wrong source fails lvs of signoff/ota_core.toml.

Two design targets are missed, although their rows are met. The divide-by-4 OTA offset is
36 mV at 3 sigma against a 25 mV target, because the mirror mismatch dominates it
(doc/failures.rst, entry 5). The centre frequency moves by -15.3 % and +16.9 % over the
corners against a 15 % target, because the kit's corners of cap_mim_m3_1 alone give -10
and +12.5 % (entry 6). With no mismatch the offset is 0.92 mV (divide by 4) and 1.31 mV (divide by 2) at tt,
and at most 1.17 and 1.66 mV at fast_hot (offset bench with `--samples 0`, schematic). The
systematic offset of the first cut came from the mirrors and is gone (entry 8).

The burst bench, the longest, takes 39 s at tt (`signoff sim`, one ngspice thread,
extracted core).
The sign-off run of signoff/duiband.toml, its planted faults included, took 172 s of wall
time in the CI run of commit 4a6dfa3 (section 8) on eight cores, and CI prints this time
on every run.

## 4. Drawn OTA core

ota_core is drawn by `layout/ota_core.tcl` on the kit's Magic device generators, with
every unit of the schematic as its own device. The legs and the local diode stand in one
common-centroid row (dummy, A B A B, diode, diode, B A B A, dummy), each unit a column
of its 8/16 um device and its 8/4 um top. The two pair-and-diffuser groups sit below in
two n-wells tied to s1 and s2, drawn as mirror images, each 136.5 um2 as drawn. `make layout`
writes build/layout/ota_core.gds, and `make layout-png` draws the picture below.

![ota_core layout](doc/ota_core_layout.png)

signoff/ota_core.toml signs off the drawn core alone (signoff run at commit a3f23ea,
verdict PASS): drc, lvs and pex pass, ota_core.area_um2 is 4135.2 um2 (111.3 x 37.2 um),
the extracted wiring is 565.4 fF, and the gm bench on the extracted core gives 0.45 to
1.36 % of Gm deviation at tt, slow_cold and fast_hot.

The table compares the extracted core with its schematic in the channel, from
`signoff sim signoff/duiband.toml ac ota_char --corner C --samples 0`, with and without
`--schematic`, at commit a29f02b. The well and wiring capacitance on s1 and s2 gives
phase lead, so Q falls slightly, as expected.

| corner | f0, extracted / schematic | Q, extracted / schematic | change of Q | phase, divide by 2, extracted / schematic | phase, divide by 4, extracted / schematic |
|---|---|---|---|---|---|
| tt | 974.17 / 975.10 Hz | 2.0500 / 2.0518 | -0.09 % | -0.416 / -0.439 deg | -0.415 / -0.438 deg |
| slow_cold | 824.66 / 825.34 Hz | 2.0360 / 2.0375 | -0.07 % | -0.431 / -0.456 deg | -0.435 / -0.456 deg |
| fast_hot | 1138.90 / 1140.10 Hz | 2.0607 / 2.0624 | -0.08 % | -0.390 / -0.418 deg | -0.388 / -0.417 deg |

## 5. Crossings

`make crossings` (outside CI) runs gm, ota_char, ac with 30 mismatch samples, headroom
with 10, startup and supply at ten crossings of process, supply, temperature and R and C
that the CI corners do not cover. Its records, doc/records/crossings.txt (extracted core)
and doc/records/crossings_schematic.txt (schematic), name the commit they ran on (a29f02b
for the extracted core and a3f23ea for the schematic, with the same circuit) and every
figure against its limit. No row is missed. On the extracted core the 3-sigma ends of f0
(ac bench, 30 samples) reach 1219.6 Hz at ff_1v98_0c and 769.9 Hz at ss_1v98_0c, and
1200.8 Hz at fast_hot and 768.6 Hz at slow_cold in sign-off. C1 and C2 were scaled
together from 24.5 to 24.54 um units, by a ratio calculated from the first runs on the
extracted core (ac bench, 30 samples: 1223.4 Hz at ff_1v98_0c in the crossings record of
commit 8654ca9, and 771.0 Hz at slow_cold in sign-off). The change lowered f0 by 0.3 %
and gave both ends the same margin to the limits.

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
  iref ──▶ bias_bank ──▶ fifteen cascoded 10 nA taps, vbn for the three leaks
```

The new leaves are xschem/mirror_div8.sch (xschem/mirror_gen.py), xschem/bias_bank.sch
(typed out by the script of bias_tree) and the peak holds of ch500 and ch2k
(xschem/peak_hold_gen.py), each with its estimated wire loads in spice/. The ports are
vdd, vss, iref, vcm, vin, then bp, lp and env of each channel, at the levels of section 2.

The envelopes are constant-Q: each leak scales with its channel's f0, so ripple, attack
and release are about the same in periods of the channel's centre, and the release row is
30 periods (60, 30 and 15 ms). ch500's leak is a stack of W=1 units, because the junctions
of a stack of W=2 units leak to vss at 70 C and made ch500 ripple 8.7 % of its rise at
fast_hot (bank_tone_500, extracted core, circuit of commit 98a1633; doc/failures.rst,
entry 19; doc/records/leak_stack.txt, `make leak-stack`).

Every tap's cascode holds its drain current against the swing of the OTA it feeds, and
the diode's gate line carries only DC, so the 250 mV overload of one channel does not
reach the others: the mean tap current of every ch500 and ch2k OTA moves by 5.5e-5 %
at most during a 250 mV, 1 kHz tone, against the 1 % row (bank_overload at fast_hot,
extracted core, run of commit 28117cc in the table below).

Every figure below comes from the run `signoff run signoff/bank.toml` of commit 28117cc,
which ended in SIGNOFF PASS with 44 of 44 rows met and its planted fault caught (ch2k's
OTA_Q given ÷1, which bank_ac's Q row of ch2k finds). The drawn ota_core is extracted by
Magic in every OTA of the bank; the other leaves are xschem netlists with junction areas
and estimated wire loads. The run of commit 9ec43fd, with the same circuit, gave the same
figures. A mismatch row gives the 3-sigma ends of 30 samples (50 for the offset of the
÷8 OTA) at each corner. The tone benches drive a 100 mV-peak tone through 10 kOhm; each
off-centre deck also runs the judged channel's own 20 ms centre tone, and a rejection
is the ratio of the two envelope rises.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre_frequency_500 | 375 to 625 Hz | 487.9 | 413.1 | 570.3 |
| centre_frequency_1k | 750 to 1250 Hz | 974.2 | 824.7 | 1138.9 |
| centre_frequency_2k | 1500 to 2500 Hz | 1940.5 | 1644.2 | 2266.7 |
| quality_factor_500 | 1.6 to 2.4 | 2.005 | 1.998 | 2.010 |
| quality_factor_1k | 1.6 to 2.4 | 2.050 | 2.036 | 2.061 |
| quality_factor_2k | 1.6 to 2.4 | 2.100 | 2.082 | 2.116 |
| centre_frequency_500_mismatch | 375 to 625 Hz | 454.1 to 517.5 | 382.4 to 439.9 | 534.7 to 601.8 |
| centre_frequency_1k_mismatch | 750 to 1250 Hz | 918.8 to 1023.9 | 774.7 to 869.3 | 1080.3 to 1192.3 |
| centre_frequency_2k_mismatch | 1500 to 2500 Hz | 1834.8 to 2060.2 | 1547.8 to 1752.7 | 2156.6 to 2392.9 |
| quality_factor_500_mismatch | 1.6 to 2.4 | 1.766 to 2.229 | 1.746 to 2.231 | 1.789 to 2.221 |
| quality_factor_1k_mismatch | 1.6 to 2.4 | 1.836 to 2.242 | 1.809 to 2.239 | 1.865 to 2.240 |
| quality_factor_2k_mismatch | 1.6 to 2.4 | 1.930 to 2.316 | 1.902 to 2.309 | 1.962 to 2.311 |
| coverage_dip | at most 6 dB | 4.624 | 4.627 | 4.627 |
| envelope_rise_500 | at least 50 mV | 97.22 | 75.83 | 88.19 |
| envelope_ripple_500 | at most 10 mV | 4.417 | 3.291 | 5.616 |
| envelope_attack_500 | at most 10 ms | 4.479 | 2.608 | 4.285 |
| envelope_release_500 | at most 30 periods | 23.29 | 23.62 | 13.20 |
| hd3_500 | at most -34 dBc | -86.93 | -77.78 | -75.55 |
| rejection_500_low | at least 10 dB | 17.00 | 13.18 | 17.64 |
| rejection_500_high | at least 10 dB | 19.35 | 19.29 | 16.65 |
| envelope_rise_1k | at least 50 mV | 95.53 | 73.71 | 86.24 |
| envelope_ripple_1k | at most 10 mV | 4.930 | 3.696 | 5.931 |
| envelope_attack_1k | at most 5 ms | 2.961 | 1.363 | 2.164 |
| envelope_release_1k | at most 30 periods | 18.11 | 17.21 | 11.16 |
| hd3_1k | at most -34 dBc | -86.92 | -78.78 | -73.01 |
| rejection_1k_low | at least 10 dB | 16.92 | 13.03 | 17.51 |
| rejection_1k_high | at least 10 dB | 21.13 | 21.61 | 18.02 |
| envelope_rise_2k | at least 50 mV | 93.66 | 71.03 | 84.41 |
| envelope_ripple_2k | at most 10 mV | 4.314 | 3.243 | 4.946 |
| envelope_attack_2k | at most 5 ms | 1.635 | 1.184 | 1.575 |
| envelope_release_2k | at most 30 periods | 21.97 | 20.45 | 14.23 |
| hd3_2k | at most -34 dBc | -81.73 | -76.16 | -68.64 |
| rejection_2k_low | at least 10 dB | 17.01 | 13.06 | 17.51 |
| rejection_2k_high | at least 10 dB | 24.69 | 27.06 | 20.52 |
| ringdown_500 | at most 10 ms | 4.994 | 5.891 | 4.277 |
| ringdown_1k | at most 10 ms | 2.509 | 2.958 | 2.149 |
| ringdown_2k | at most 10 ms | 1.264 | 1.489 | 1.084 |
| bias_startup | at most 2 ms | 0.538 | 0.617 | 0.429 |
| bias_coupling | at most 1 % | 3.2e-07 | 7.9e-07 | 5.5e-05 |
| supply_current | at most 1.2 uA | 1.090 | row at tt | row at tt |
| output_noise_500 | at most 500 uV rms | 257.6 | row at tt | row at tt |
| output_noise_1k | at most 500 uV rms | 246.8 | row at tt | row at tt |
| output_noise_2k | at most 500 uV rms | 276.2 | row at tt | row at tt |
| ota_offset_div8 | -50 to 50 mV | -29.80 to 36.37 | -30.43 to 36.42 | -30.05 to 37.32 |

The least margins are ch500's f0 at slow_cold over mismatch (382.4 Hz against 375 Hz),
ch2k's Q over mismatch at tt (2.316 against 2.4) and the low-side rejections at slow_cold
(13.0 to 13.2 dB against 10 dB). The bank's sign-off took 1095 s of wall time on the 8
cores of this machine with nothing else running (1040 s in CI, section 8), against the
15 minutes estimated in the architecture (section 9.4): its 93 AC runs each solve the
operating point of the whole bank twice (about 35 s a run), and the seven tone decks take
80 to 290 s a corner.

## 8. Sign-off status

CI (`.ci/run`) ran once on a fresh clone of commit 4a6dfa3 beside `../shared`, with an
empty HOME, on the 8 cores of this machine. It exited with 0 after 1243 s of wall time:
the 200 measurement, fit and bank tests passed, and each configuration ended in SIGNOFF
PASS.

| configuration | rows and faults | wall time |
|---|---|---|
| signoff/bank.toml | 44 of 44 rows, 1 planted fault caught | 1040 s |
| signoff/duiband.toml | 33 of 33 rows, 2 planted faults caught | 172 s |
| signoff/ota_core.toml | DRC, LVS, extraction and 2 of 2 rows, 1 planted fault caught | 16 s |

The bank's figures in that run are the same as those of section 7 (run of commit
28117cc), row for row. The channel's figures were not compared one by one with those of
section 3 in that run. `signoff/pending` holds three rows of the project's own and no
row of a configuration: the bank's model netlist and its envelope record (section 9.5 of
the architecture, later work), and the channel model's ripple on the 250 mV tone at sf, 1.62 V,
0 C, which no row judges (section 6).

## 9. Commands

The first command runs the whole channel's tone bursts at tt and prints the envelope
figures, and the second runs one bank bench at one corner. The third runs the
measurement tests and the whole sign-off, as CI does. The next two write the GDS of the
drawn core and compile the model. The last six run outside CI: the crossings take about
half an hour on four cores for each view, the model records a few minutes, the plots,
which install matplotlib in `build/venv`, about five minutes, and the ratio sweep, the
pfet_01v8 kink and the leak stacks a few minutes each; each writes its record in
doc/records.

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
```

`make test` needs `signoff`, the project's sign-off tool, together with ngspice, xschem,
Magic, OpenVAF, the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest. `.ci/run` installs
the Python packages in `build/venv` and then runs `make test`.

## 10. Layout of the repository

| folder | content |
|---|---|
| xschem/   | leaf schematics, and the scripts that generate the regular ones |
| spice/    | hand-written levels above the leaves, and estimated wire loads |
| layout/   | Magic script of the drawn OTA core, and the script of its picture |
| model/    | Verilog-A laws of the channel model and its netlist |
| benches/  | ngspice testbenches, one for each row group, and the model bench's block decks in benches/model |
| duiband/  | measurements run after the benches, the model fits and the model bench (Python) |
| tests/    | measurement tests, with synthetic cases in tests/cases |
| sweeps/   | design sweeps and the crossings, recorded in doc/records |
| signoff/  | sign-off configurations of the channel, the drawn core and the bank, locked limits and the pending list |
| doc/      | datasheet, design review, design failures, records, plots and the layout picture, with doc/plots.py |

The symmetric diffuser follows the Krummenacher linearized OTA as described in
"Design of an operational transconductance amplifier for the implementation of analog
filters used in firearm gunshot detection" (licentiate project, School of Electronic
Engineering, Costa Rica Institute of Technology, 2010), sections 2.5.4 and 5.2.
