# duiband

duiband is one channel of a nanowatt Gm-C filter bank in SKY130 (sky130A, `sky130_fd_pr`).
A single-ended audio signal passes a second-order bandpass centred on 1 kHz with a Q of 2,
and a peak detector turns the band into an envelope for a classifier that sleeps until the
band carries energy. The whole channel draws 0.37 uA with its reference (supply bench,
tt, schematic). Every transconductor is a symmetric-diffuser OTA: a PMOS pair whose
sources are joined by two triode PMOS diffusers, with its output current divided by
series-parallel NMOS unit mirrors.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The channel is a first cut
on transistors at every corner of the locked limits. It is not signed off, and the open
items are listed in `signoff/pending` and in section 4.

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

The OTA core (`xschem/ota_core.sch`) has a local PMOS diode on its tap, two 20 nA PMOS
legs, a 0.5/18 um input pair and, between the pair sources, two diffusers of five pair
units in series (ratio 0.2), each in the n-well of the pair device that shares its gate.
The ratio comes from the sweep in `doc/records/ratio_sweep.txt` (`make ratio-sweep`).

## 2. Ports

The top cell `duiband` (`spice/duiband.spice`) has the following ports.

| port | direction | level | note |
|---|---|---|---|
| vdd  | supply | 1.62 to 1.98 V | |
| vss  | supply | 0 V | |
| iref | input  | 10 nA PTAT, sourced into the pin | 10 nA x T / 300.15 K |
| vcm  | input  | 0.28 V | signal ground, gates only |
| vin  | input  | vcm +- 0.1 V, +- 0.25 V overload | DC-coupled |
| bp   | output | vcm +- 0.12 V | bandpass, unbuffered, 50 fF load at most |
| lp   | output | vcm +- 0.12 V | lowpass, unbuffered, 50 fF load at most |
| env  | output | own idle level plus the envelope | idle level -32 to +30 mV from vcm (3 sigma, ac bench, 20 samples at tt, schematic) |

The idle level of env depends on the offsets of OTA_I and of the peak OTA, so a
classifier must store env at idle as its reference rather than compare env with vcm.

## 3. Results

Every figure below comes from the schematic netlists (xschem leaf cells with junction
areas and estimated wire loads), in the run `signoff run signoff/duiband.toml` of this
revision (`make test`), at the corner given. No figure comes from an extracted layout or
from the model yet. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R
and C) and fast_hot (ff, 1.98 V, 70 C, low R and C).

The rows of the specification are held as follows.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| centre frequency | 750 to 1250 Hz | 994.3 Hz | 807.8 Hz (slow_cold), 1208.3 Hz (fast_hot) | ac |
| Q | 1.6 to 2.4 | 1.983 | 1.966 (slow_cold) | ac |
| Gm deviation over +-150 mV | 10 % | 2.01 % | 2.75 % (slow_cold) | gm |
| HD3, 1 kHz, 100 mV peak | -34 dBc (stretch -40) | -79.5 dBc | -72.8 dBc (fast_hot) | hd3 |
| supply current with iref | 1.0 uA (stretch 0.6) | 0.365 uA | tt only | supply |
| output noise, 300 Hz to 3 kHz | 500 uV rms | 224 uV rms | tt only | noise |
| OTA offset, divide by 4, 3 sigma | 50 mV | -28.5 to +41.4 mV | 50 samples at tt | offset |
| envelope rise, 1 kHz burst | 50 mV | 92.3 mV | 69.1 mV (slow_cold) | burst |
| rejection at 250 Hz | 10 dB | 16.9 dB | 12.4 dB (slow_cold) | burst |
| rejection at 4 kHz | 10 dB | 19.8 dB | 15.6 dB (fast_hot) | burst |
| ring-down after overload | 10 ms | 3.05 ms | 3.82 ms (slow_cold) | ringdown |
| bias start-up | 2 ms | 0.091 ms | 0.111 ms (slow_cold) | startup |
| model against transistors | 5 % | not built | | model |

The project adds the following rows of its own.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| envelope release after the 1 kHz burst | 30 ms | 17.4 ms | 17.4 ms (tt) | burst |
| peak-detector step overshoot | 10 % | 0.0001 % | 0.001 % (slow_cold) | peak_step |
| peak-detector settling to 2 % | 1 ms | 0.45 ms | 0.54 ms (slow_cold) | peak_step |
| Q, mean +- 3 sigma of mismatch | 1.6 to 2.4 | 1.807 to 2.120 | 20 samples at tt | ac |
| f0, mean +- 3 sigma of mismatch | 750 to 1250 Hz | 948 to 1044 Hz | 20 samples at tt | ac |
| idle env against vcm, mean +- 3 sigma | +-50 mV | -31.9 to +29.6 mV | 20 samples at tt | ac |
| OTA phase at 1 kHz, divide by 2 and 4 | -1 deg | -0.44 deg | -0.48 deg (slow_cold) | ota_char |
| least leg V_SD during a full tone | 100 mV | | 187 mV (slow_cold, 10 samples) | headroom |
| lowest bp and lp during a full tone | 0.12 V | | 0.186 V and 0.213 V (slow_cold, 10 samples) | headroom |
| OTA offset, divide by 2, 3 sigma | 50 mV | -19.4 to +28.1 mV | 50 samples at tt | offset |

Two design targets are missed, although their rows are met. The divide-by-4 OTA offset
is 35 mV at 3 sigma against a 25 mV target, because the mirror alone gives 24.5 mV
(doc/failures.rst). The centre frequency moves by -19 % and +22 % over the corners against
a 15 % target. Gm of the core is 107 nS at tt (`make ratio-sweep`), so C1 and C2 were
sized at 8.5 pF rather than 12 pF, and the noise is 224 uV rms.

The burst bench, the longest, takes 32 s at tt and 30 s at slow_cold (`signoff sim`, one
ngspice thread). The whole sign-off run took 54 s and 77 s of wall time in two runs of
`.ci/run` on a clean clone with 8 cores, and CI prints it on every run.

## 4. Open items

The Verilog-A model and its agreement row, the drawn and extracted OTA core with its
kind-analog configuration, the planted circuit and layout faults, the crossings and the
datasheet are not built yet. `signoff/pending` lists them, and CI prints that list.

## 5. Commands

One command runs the whole channel's tone bursts at tt and prints the envelope figures,
and the other runs the measurement tests and the whole sign-off, as CI does.

```
make burst
make test
```

`make test` needs `signoff`, the project's sign-off tool, together with ngspice, xschem,
the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest. `.ci/run` installs the
Python packages in `build/venv` and then runs `make test`.

## 6. Layout of the repository

| folder | content |
|---|---|
| xschem/   | leaf schematics, and the scripts that generate the regular ones |
| spice/    | hand-written levels above the leaves, and estimated wire loads |
| benches/  | ngspice testbenches, one for each row group |
| duiband/  | measurements run after the benches (Python) |
| tests/    | measurement tests, with synthetic cases in tests/cases |
| sweeps/   | design sweeps, recorded in doc/records |
| signoff/  | sign-off configuration, locked limits and the pending list |
| doc/      | design review and design failures |

The symmetric diffuser follows the Krummenacher linearized OTA as described in
"Design of an operational transconductance amplifier for the implementation of analog
filters used in firearm gunshot detection" (licentiate project, School of Electronic
Engineering, Costa Rica Institute of Technology, 2010), sections 2.5.4 and 5.2.
