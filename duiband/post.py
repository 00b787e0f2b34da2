# ------------------------------------------------------------------------------
# post.py
# Bench post-processing, printing figures as name = value
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from duiband import MeasurementError
from duiband.ac import centre_and_q
from duiband.bank import TAPS as BANK_TAPS
from duiband.bank import post_bank_ac, post_bank_noise, post_bank_startup
from duiband.gm import gm_flatness
from duiband.hd3 import harmonic_dbc
from duiband.modes import BENCHES as MODE_BENCHES
from duiband.noise import CONTRIBUTORS, integrated_noise
from duiband.settle import (attack_time, envelope_response, envelope_ripple, level,
                            rejection_db, settle_time, startup_time, step_overshoot)
from duiband.tones import BENCHES as BANK_BENCHES
from duiband.waveform import check_span, read_table

# ---------------------------------------------------------------- bench timing
# These must match the sources in the decks.
TONE_START = 1e-3
TONE_LENGTH = 20e-3
RELEASE_RECORD = 40e-3
RELEASE_BAND = 5e-3
IDLE_WINDOW = 0.5e-3
IDLE_OFFSET_LIMIT = 0.05
GM_SPAN = 0.15
RAMP_END = 100e-6
TREE_RECORD = 3e-3
STEP_TIME = 2e-3
STEP_BAND = 0.02

# envelope of the 1 kHz tone
RIPPLE_PERIODS = 2
ATTACK_BAND = 0.1
ATTACK_HOLD_PERIODS = 2


class Figures(list):
    """Figures and notes of one bench, printed only once all are made."""

    def add(self, name, value):
        self.append(f"{name} = {float(value):.6g}")

    def note(self, text):
        self.append(text)


def idle_offsets(folder):
    bp, lp, env, vcm = read_table(folder / "op.txt", ["v(bp)", "v(lp)", "v(env)", "v(vcm)"], min_rows=1)
    return 1e3 * (bp[0] - vcm[0]), 1e3 * (lp[0] - vcm[0]), 1e3 * (env[0] - vcm[0])


# ---------------------------------------------------------------- benches
def post_ac(folder, out):
    bp_mv, lp_mv, env_mv = idle_offsets(folder)
    out.add("bp_idle_mv", bp_mv)
    out.add("lp_idle_mv", lp_mv)
    out.add("env_idle_mv", env_mv)
    if max(abs(bp_mv), abs(lp_mv)) > 1e3 * IDLE_OFFSET_LIMIT:
        raise MeasurementError(f"bp or lp idles over {1e3 * IDLE_OFFSET_LIMIT:g} mV from vcm; "
                               "the loop is not at its operating point")
    frequency, magnitude = read_table(folder / "ac.txt", ["frequency", "bp_mag"])
    f0, q = centre_and_q(frequency, magnitude)
    out.add("f0_hz", f0)
    out.add("q", q)


def post_gm(folder, out):
    vd, current = read_table(folder / "gm.txt", ["vd", "iout"])
    gm0, deviation = gm_flatness(vd, current, GM_SPAN)
    out.add("gm0_ns", 1e9 * gm0)
    out.add("gm_dev_pct", deviation)


def post_hd3(folder, out):
    time, bp = read_table(folder / "hd3.txt", ["time", "v(bp)"])
    out.add("hd3_dbc", harmonic_dbc(time, bp, 1e3, start=10e-3, periods=10))


def tone_response(folder, name, frequency, record):
    path = folder / f"burst_{name}.txt"
    time, env = read_table(path, ["time", "v(env)"])
    check_span(path, time, 0.0, TONE_START + TONE_LENGTH + record, "time")
    idle = level(time, env, TONE_START - IDLE_WINDOW, TONE_START)
    rise = envelope_response(time, env, TONE_START + TONE_LENGTH, frequency, idle)
    return time, env, idle, rise


def post_burst(folder, out):
    time, env, idle, main = tone_response(folder, "1k", 1e3, RELEASE_RECORD)
    out.add("env_1k_mv", 1e3 * main)
    tone_end = TONE_START + TONE_LENGTH
    out.add("ripple_1k_mv", 1e3 * envelope_ripple(time, env, tone_end, 1e3, RIPPLE_PERIODS))
    attack = attack_time(time, env, TONE_START, tone_end, 1e3, idle, ATTACK_BAND, ATTACK_HOLD_PERIODS)
    out.add("attack_1k_ms", 1e3 * attack)
    release = settle_time(time, env, tone_end, idle, RELEASE_BAND, hold=5e-3)
    out.add("release_ms", 1e3 * release)

    for name, frequency in (("250", 250.0), ("4k", 4e3)):
        _, _, _, rise = tone_response(folder, name, frequency, 0.0)
        rejection, bound = rejection_db(main, rise)
        out.add(f"env_{name}_mv", 1e3 * rise)
        out.add(f"rej_{name}_db", rejection)
        if bound:
            out.note(f"note: the {name} response is under the 1 mV floor, "
                  f"so rej_{name}_db is a lower bound")


def post_ringdown(folder, out):
    path = folder / "ringdown.txt"
    time, bp = read_table(path, ["time", "v(bp)"])
    idle = level(time, bp, TONE_START - IDLE_WINDOW, TONE_START)
    tone_end = TONE_START + TONE_LENGTH
    out.add("ringdown_ms", 1e3 * settle_time(time, bp, tone_end, idle, 1e-3, hold=2e-3))


def post_startup(folder, out):
    path = folder / "startup.txt"
    columns = ["i(vtap_in)", "i(vtap_q)", "i(vtap_fb)", "i(vtap_i)", "i(vtap_pk)"]
    time, *currents = read_table(path, ["time"] + columns)
    out.add("startup_ms", 1e3 * startup_time(time, currents, RAMP_END))


def post_tree_startup(folder, out):
    path = folder / "tree_startup.txt"
    channel = [f"i(vtap_{ota})" for ota in ("in", "q", "fb", "i", "pk")]
    time, *currents = read_table(path, ["time"] + channel + BANK_TAPS)
    check_span(path, time, RAMP_END, TREE_RECORD, "time")
    out.add("startup_tree_ms", 1e3 * startup_time(time, currents[:len(channel)], RAMP_END))
    out.add("startup_bank_ms", 1e3 * startup_time(time, currents[len(channel):], RAMP_END))


def post_peak_step(folder, out):
    path = folder / "peak_step.txt"
    time, env = read_table(path, ["time", "v(env)"])
    before = level(time, env, STEP_TIME - 0.2e-3, STEP_TIME)
    final = level(time, env, time[-1] - 0.5e-3, time[-1])
    out.add("overshoot_pct", step_overshoot(time, env, STEP_TIME, before, final))
    band = STEP_BAND * abs(final - before)
    out.add("settle_ms", 1e3 * settle_time(time, env, STEP_TIME, final, band, hold=0.5e-3))


def post_noise(folder, out):
    total, devices = integrated_noise(folder / "noise.txt")
    out.add("vn_uvrms", 1e6 * total)
    for name, value in devices[:CONTRIBUTORS]:
        out.note(f"contributor {name}: {1e6 * value:.1f} uV rms")


LEGS = [f"vsd_{ota}{side}" for ota in ("in", "q", "fb", "i", "pk") for side in (1, 2)]


def post_headroom(folder, out):
    time, bp, lp, *legs = read_table(folder / "headroom.txt", ["time", "v(bp)", "v(lp)"] + LEGS)
    out.add("vsd_leg_min_mv", 1e3 * min(float(np.min(leg)) for leg in legs))
    for node, signal in (("bp", bp), ("lp", lp)):
        out.add(f"{node}_low_v", np.min(signal))
        out.add(f"{node}_high_v", np.max(signal))


BENCHES = {
    "ac": post_ac,
    "gm": post_gm,
    "hd3": post_hd3,
    "burst": post_burst,
    "ringdown": post_ringdown,
    "startup": post_startup,
    "tree_startup": post_tree_startup,
    "peak_step": post_peak_step,
    "noise": post_noise,
    "headroom": post_headroom,
    "bank_ac": post_bank_ac,
    "bank_startup": post_bank_startup,
    "bank_noise": post_bank_noise,
    **BANK_BENCHES,
    **MODE_BENCHES,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m duiband.post {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    out = Figures()
    try:
        BENCHES[argv[0]](folder, out)
    except MeasurementError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
