#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfet_kink.py
# g_ds kink of pfet_01v8 and the Gm cusp at zero
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duiband.stamp import commit  # noqa: E402

SCRATCH = ROOT / "build" / "sweeps"
RECORD = ROOT / "doc" / "records" / "pfet_kink.txt"
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
LEAVES = ["bias_tree", "ota_core", "mirror_div2"]

# ---------------------------------------------------------------- conditions
VDD = 1.8
TEMPERATURE = 27
DEVICE = (1, 2.5)           # W, L in um
V_GS = -1.0
DRAIN_SPAN = 0.02           # V either side of the source
DRAIN_STEP = 0.1e-3
SLOPE_SPAN = (1e-3, 10e-3)  # |V_DS| fitted on each side
INPUT_SPAN = 0.02           # V of v_d either side of zero
INPUT_STEP = 0.1e-3


def fail(message):
    sys.exit(f"pfet_kink: {message}")


def simulate(name, lines, columns):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    deck = SCRATCH / f"{name}.sp"
    table = SCRATCH / f"{name}.txt"
    table.unlink(missing_ok=True)
    deck.write_text("\n".join([f"* {name}", f".lib {LIBRARY} tt", f".temp {TEMPERATURE}", *lines,
                               ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower() or not table.is_file():
        fail(f"ngspice failed on {deck}:\n{log[-2000:]}")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 1 + len(columns) or data.shape[0] < 20:
        fail(f"{table} has the wrong shape")
    return data


# ---------------------------------------------------------------- one device
# A smooth g_ds(V_DS) changes with |V_DS| by the same amount, with opposite
# signs, on the two sides of zero. The difference of the two magnitudes is the
# jump in the slope of g_ds at V_DS = 0.
WELLS = {"source": "s", "vdd": "b"}


def device_sweep(well):
    """Drain swept through the source level at fixed V_GS, source at 0.9 V,
    the well on the source or at vdd."""
    width, length = DEVICE
    name = f"pfet_gds_{well}"
    data = simulate(name, [
        "vs s 0 0.9",
        f"vb b 0 {VDD}",
        f"vg g 0 {0.9 + V_GS}",
        "vd d s 0",
        f"xm d g s {WELLS[well]} sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1 "
        f"ad={0.29 * width} as={0.29 * width} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}",
        ".control", "set num_threads=1",
        f"dc vd {-DRAIN_SPAN} {DRAIN_SPAN} {DRAIN_STEP}",
        f"wrdata {SCRATCH / (name + '.txt')} i(vd)",
        ".endc"], ["i(vd)"])
    vds, current = data[:, 0], data[:, 1]
    gds = np.gradient(current, vds)
    g0 = float(np.interp(0.0, vds, gds))
    if g0 == 0:
        fail("g_ds is zero at V_DS = 0")
    slopes = {}
    for side, sign in (("below", -1), ("above", 1)):
        used = (sign * vds >= SLOPE_SPAN[0]) & (sign * vds <= SLOPE_SPAN[1])
        slope = np.polyfit(np.abs(vds[used]), gds[used] / g0, 1)[0]
        slopes[side] = 100 * slope * 1e-3          # % of g_ds(0) per mV of |V_DS|
    return abs(g0), slopes


# ---------------------------------------------------------------- ota_div2
def gm_sweep():
    """The gm testbench's circuit on the schematic leaves, with a fine step."""
    includes = [f".include {ROOT / 'build' / 'xschem' / f'{leaf}.spice'}" for leaf in LEAVES]
    missing = [leaf for leaf in LEAVES if not (ROOT / "build" / "xschem" / f"{leaf}.spice").is_file()]
    if missing:
        fail(f"netlists of {', '.join(missing)} missing, run make netlists first")
    data = simulate("gm_cusp", includes + [
        f".include {ROOT / 'spice' / 'ota_div2.spice'}",
        f".include {ROOT / 'benches' / 'sources.spice'}",
        ".param vdd = 1.8",
        "xbias  iref vss itap spare_q spare_fb spare_i spare_pk vbn   bias_tree",
        "xwbias vss iref vbn                                         wire_bias_tree",
        "vd     inp  vcm  dc 0",
        "xota   vdd vss itap inp vcm out                             ota_div2",
        "vhold  out  vcm  0",
        ".control", "set num_threads=1",
        f"dc vd {-INPUT_SPAN} {INPUT_SPAN} {INPUT_STEP}",
        f"wrdata {SCRATCH / 'gm_cusp.txt'} i(vhold)",
        ".endc"], ["i(vhold)"])
    vd, current = data[:, 0], data[:, 1]
    gm = np.gradient(current, vd)
    gm0 = float(np.interp(0.0, vd, gm))
    if gm0 <= 0:
        fail("Gm at zero is not positive")
    slopes = {}
    for side, sign in (("negative", -1), ("positive", 1)):
        used = (sign * vd >= 2 * INPUT_STEP) & (sign * vd <= INPUT_SPAN)
        slope = np.polyfit(np.abs(vd[used]), gm[used] / gm0, 1)[0]
        slopes[side] = 100 * slope * 1e-3          # % of Gm(0) per mV of |v_d|
    return gm0, slopes


def main():
    devices = {well: device_sweep(well) for well in WELLS}
    gm0, cusp = gm_sweep()
    width, length = DEVICE
    lines = [
        "g_ds kink of pfet_01v8 and the Gm cusp of ota_div2, generated by sweeps/pfet_kink.py (make kink).",
        f"Commit {commit()}. Kit models at tt, {TEMPERATURE} C, schematic netlists.",
        "",
        f"1. One pfet_01v8, W {width} um, L {length} um, V_GS {V_GS} V, source at 0.9 V, drain swept",
        f"   +-{1e3 * DRAIN_SPAN:.0f} mV through the source level in {1e3 * DRAIN_STEP:g} mV steps. Change of g_ds",
        f"   with |V_DS| over {1e3 * SLOPE_SPAN[0]:g} to {1e3 * SLOPE_SPAN[1]:g} mV on each side, in % of g_ds at zero.",
        "",
        f"   {'well':<8}{'g_ds at 0 (nS)':>16}{'V_DS < 0 (%/mV)':>18}{'V_DS > 0 (%/mV)':>18}{'jump (%/mV)':>14}",
    ]
    for well, (g0, slopes) in devices.items():
        lines.append(f"   {well:<8}{1e9 * g0:16.1f}{slopes['below']:+18.2f}{slopes['above']:+18.2f}"
                     f"{slopes['above'] + slopes['below']:+14.2f}")
    lines += [
        "",
        f"2. ota_div2 as in the gm testbench, {VDD} V, v_d swept +-{1e3 * INPUT_SPAN:.0f} mV in "
        f"{1e3 * INPUT_STEP:g} mV steps, output held at vcm.",
        f"   Gm at zero: {1e9 * gm0:.4g} nS",
        f"   change of Gm with |v_d|, v_d negative: {cusp['negative']:+.4f} %/mV",
        f"   change of Gm with |v_d|, v_d positive: {cusp['positive']:+.4f} %/mV",
    ]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
