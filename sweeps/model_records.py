#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py
# Envelope records of the channel model against frequency and amplitude
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duiband import MeasurementError
from duiband import post
from duiband.model_bench import OSDI
from duiband.settle import attack_time, envelope_ripple, extremes, settle_time
from duiband.spice import prepare, run
from duiband.waveform import read_table

CONFIG = "signoff/duiband.toml"
SCRATCH = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
DECK = ROOT / "benches" / "model" / "burst_tone.sp"
MODEL_DECK = ROOT / "benches" / "model" / "burst_tone_model.sp"
GENERATOR = "sweeps/model_records.py (make model-records)"

CORNERS = ["tt", "slow_cold", "fast_hot"]
VCM = 0.28
TONE_END = post.TONE_START + post.TONE_LENGTH
RELEASE_HOLD = 5e-3
LIMIT_PCT = 10.0

# ---------------------------------------------------------------- tones
# The overload release is near 45 ms on transistors, so its record runs 80 ms
# past the tone, where the burst bench's 40 ms would end before it settles.
FREQUENCIES = np.logspace(2, 4, 31)
SWEEP_AMPLITUDE = 0.1
AMPLITUDES = [0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25]
AMPLITUDE_FREQUENCY = 1e3
OVERLOAD = 0.25
OVERLOAD_RECORD = 80e-3

# comparison tones at tt: name, amplitude, frequency, record after the tone
COMPARISON = [("1k", 0.1, 1e3, post.RELEASE_RECORD),
              ("250", 0.1, 250.0, 0.0),
              ("4k", 0.1, 4e3, 0.0),
              ("overload", OVERLOAD, 1e3, OVERLOAD_RECORD)]

# the list lines of the committed decks, replaced by each run's own tones
LIST_LINES = ("compose amplitudes values 0.1 0.1 0.1",
              "compose frequencies values 1000 250 4000",
              "compose stops values 61m 21m 21m")

EXTRACTED = re.compile(r"^\* ota_core, extracted by Magic", re.MULTILINE)


# ---------------------------------------------------------------- runs
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def signoff_sim(bench, corner):
    """Run one bench at one corner and copy its folder out of build/signoff,
    which the next signoff sim of that bench empties."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise MeasurementError(f"{' '.join(command)} exited {result.returncode}: "
                               f"{lines[-1] if lines else 'no output'}")
    source = ROOT / "build" / "signoff" / f"duiband.sim.{bench}" / "spec" / bench / corner
    target = SCRATCH / bench / corner
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    return target


def bench_figures(folder):
    """name = value lines that a bench printed into its command log."""
    path = folder / "command.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no command log")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE)}
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def extracted(folder):
    path = folder / "cells.spice"
    if not path.is_file() or not EXTRACTED.search(path.read_text()):
        raise MeasurementError(f"{path}: ota_core is not the extracted layout in this run")


def tone_lists(tones):
    amplitudes = " ".join(f"{amplitude:g}" for _, amplitude, _, _ in tones)
    frequencies = " ".join(f"{frequency:.6g}" for _, _, frequency, _ in tones)
    stops = " ".join(f"{1e3 * (TONE_END + record):g}m" for _, _, _, record in tones)
    return dict(zip(LIST_LINES, (f"compose amplitudes values {amplitudes}",
                                 f"compose frequencies values {frequencies}",
                                 f"compose stops values {stops}")))


def run_tones(deck, includes, osdi, tones, folder):
    """Run a list of tones in one ngspice run and name each output by its tone."""
    outputs = [f"burst_{index}.txt" for index in range(len(tones))]
    print(f"{deck.name}: {len(tones)} tones in {folder.relative_to(ROOT)}", flush=True)
    run(prepare(deck, includes, osdi, replace=tone_lists(tones)), folder, deck.stem, outputs)
    for index, (name, *_) in enumerate(tones):
        (folder / outputs[index]).replace(folder / f"burst_{name}.txt")
    return folder


# ---------------------------------------------------------------- figures of one tone
def tone_figures(folder, name, frequency, record, envelope_only=False):
    """Rise, and for a tone with a release record, ripple, attack, release and
    the extremes of bp, in mV and ms, as the burst bench measures them."""
    time, env, idle, rise = post.tone_response(folder, name, frequency, record)
    figures = {"rise_mv": 1e3 * rise}
    if envelope_only:
        return figures
    figures["ripple_mv"] = 1e3 * envelope_ripple(time, env, TONE_END, frequency, post.RIPPLE_PERIODS)

    # A ripple wider than the attack band takes env out of the band in every
    # period, so the attack is left undecided rather than failed.
    if figures["ripple_mv"] > post.ATTACK_BAND * figures["rise_mv"]:
        figures["attack_ms"] = None
    else:
        figures["attack_ms"] = 1e3 * attack_time(time, env, post.TONE_START, TONE_END, frequency, idle,
                                                 post.ATTACK_BAND, post.ATTACK_HOLD_PERIODS)
    figures["release_ms"] = 1e3 * settle_time(time, env, TONE_END, idle, post.RELEASE_BAND,
                                              hold=RELEASE_HOLD)
    time, bp = read_table(folder / f"burst_{name}.txt", ["time", "v(bp)"])
    low, high = extremes(time, bp, post.TONE_START, TONE_END)
    figures["bp_low_v"], figures["bp_high_v"] = low, high
    return figures


def guarded(failures, label, measure):
    try:
        return measure()
    except MeasurementError as error:
        failures.append(f"{label}: {error}")
        return None


# ---------------------------------------------------------------- record text
def table(header, rows, left=1):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    return ["  ".join(cell.ljust(width) if k < left else cell.rjust(width)
                      for k, (cell, width) in enumerate(zip(row, widths))).rstrip()
            for row in cells]


def difference(model, transistors):
    return 100 * (model - transistors) / abs(transistors)


# figures compared: label, tone, key, unit, transistor run
COMPARED = [("env rise, 250 Hz, 100 mV", "250", "rise_mv", "mV", "burst bench"),
            ("env rise, 1 kHz, 100 mV", "1k", "rise_mv", "mV", "burst bench"),
            ("env rise, 4 kHz, 100 mV", "4k", "rise_mv", "mV", "burst bench"),
            ("env ripple, 1 kHz, 100 mV", "1k", "ripple_mv", "mV", "burst bench"),
            ("env attack to 10 %, 1 kHz, 100 mV", "1k", "attack_ms", "ms", "burst bench"),
            ("env release to 5 mV, 1 kHz, 100 mV", "1k", "release_ms", "ms", "burst bench"),
            ("env rise, 1 kHz, 250 mV", "overload", "rise_mv", "mV", "burst_tone.sp"),
            ("env attack to 10 %, 1 kHz, 250 mV", "overload", "attack_ms", "ms", "burst_tone.sp"),
            ("env release to 5 mV, 1 kHz, 250 mV", "overload", "release_ms", "ms", "burst_tone.sp"),
            ("least bp, 1 kHz, 250 mV", "overload", "bp_low_v", "V", "burst_tone.sp"),
            ("greatest bp, 1 kHz, 250 mV", "overload", "bp_high_v", "V", "burst_tone.sp")]


def comparison_rows(transistor, model, entries=COMPARED):
    """Rows of the comparison, and the figures where the model is off by more
    than the limit. The swing of bp is compared from vcm, its own reference."""
    rows, off = [], []
    for label, tone, key, unit, source in entries:
        ours, theirs = model[tone][key], transistor[tone][key]
        if ours is None or theirs is None:
            shown = ["undecided" if value is None else f"{value:.2f} {unit}" for value in (ours, theirs)]
            rows.append([label, shown[1], shown[0], "none", source])
            off.append(f"{label}: model {shown[0]} against {shown[1]} on transistors, not compared")
            continue
        if key.startswith("bp_"):
            change = difference(ours - VCM, theirs - VCM)
            shown = f"{ours:.4f} {unit}", f"{theirs:.4f} {unit}", f"{change:+.1f} % of swing"
        else:
            change = difference(ours, theirs)
            shown = f"{ours:.2f} {unit}", f"{theirs:.2f} {unit}", f"{change:+.1f} %"
        rows.append([label, shown[1], shown[0], shown[2], source])
        if abs(change) > LIMIT_PCT:
            off.append(f"{label}: model {shown[0]} against {shown[1]} on transistors, {shown[2]}")
    return rows, off


def rejection_rows(transistor, model):
    rows = []
    for name in ("250", "4k"):
        values = []
        for figures in (transistor, model):
            rejection, bound = post.rejection_db(1e-3 * figures["1k"]["rise_mv"],
                                                 1e-3 * figures[name]["rise_mv"])
            values.append((rejection, bound))
        text = [f"{'at least ' if bound else ''}{rejection:.1f} dB" for rejection, bound in values]
        label = "rejection at 250 Hz" if name == "250" else "rejection at 4 kHz"
        rows.append([label, text[0], text[1], f"{difference(values[1][0], values[0][0]):+.1f} %",
                     "burst bench"])
    return rows


def comparison_section(transistor, model, agreement):
    rows, off = comparison_rows(transistor, model)
    rows += rejection_rows(transistor, model)
    lines = ["1. Model against transistors at tt", "",
             "The table compares the model with transistor runs of this commit at tt, on 100 mV "
             "tones of the burst bench and on a 250 mV, 1 kHz tone of benches/model/burst_tone.sp. "
             "The transistor view is the channel of spice/ with ota_core extracted by Magic and "
             "the other leaves as xschem netlists. A difference is (model - transistors) / "
             "transistors, and for bp it is taken on the swing from vcm (0.28 V).", ""]
    lines += table(["figure", "transistors", "model", "difference", "transistor run"], rows)
    lines.append("")
    if off:
        lines.append(f"The model is off by more than {LIMIT_PCT:g} % in the following figures, "
                     "so the datasheet takes the transistor figure for each of them.")
        lines += [f"  {text}" for text in off]
    else:
        lines.append(f"The model is within {LIMIT_PCT:g} % of the transistors in every figure above.")
    lines += ["", "The model bench of the same run gives the following agreement of the channel's "
              "AC and of the peak detector alone (5 ms, 1 kHz, 100 mV) at each corner.", ""]
    lines += table(["corner", "f0 transistors", "f0 model", "f0 error", "Q transistors", "Q model",
                    "Q error", "env error"],
                   [[corner, f"{figures['f0_hz']:.1f} Hz", f"{figures['f0_model_hz']:.1f} Hz",
                     f"{figures['f0_err_pct']:.2f} %", f"{figures['q']:.3f}",
                     f"{figures['q_model']:.3f}", f"{figures['q_err_pct']:.2f} %",
                     f"{figures['env_err_pct']:.2f} %"] for corner, figures in agreement.items()])
    return lines, off


def heading(title, stamp):
    return [f"{title}, generated by {GENERATOR}.",
            f"Commit {stamp}.",
            "Views: the sweeps are on the model (model/duiband_model.spice, subcircuit "
            "duiband_model) with the parameters that the model bench fitted at each corner in "
            "this run. The comparison names the view of every figure.",
            "Every tone is a 20 ms sine from 1 ms through 10 kOhm into vin, with the peak detector "
            "on bp and 1 pF on env. The rise is the crest of env over the last full period of the "
            "tone less env at idle (0.5 to 1 ms).", ""]


def crossing(frequency, rise, target, steps):
    """First frequency along `steps` where the rise falls through the target,
    by log interpolation, or None inside the sweep."""
    for k, j in steps:
        if rise[k] >= target > rise[j]:
            fraction = (rise[k] - target) / (rise[k] - rise[j])
            return float(10 ** ((1 - fraction) * np.log10(frequency[k]) + fraction * np.log10(frequency[j])))
    return None


def band_edges(frequency, rise, reference, level_db=-10.0):
    """Frequencies below and above the peak where the rise falls `level_db`
    under the reference."""
    target = reference * 10 ** (level_db / 20)
    peak = int(np.argmax(rise))
    below = crossing(frequency, rise, target, [(k, k - 1) for k in range(peak, 0, -1)])
    above = crossing(frequency, rise, target, [(k, k + 1) for k in range(peak, len(rise) - 1)])
    return below, above


def frequency_record(stamp, comparison, sweeps, failures):
    lines = heading("Envelope rise against tone frequency", stamp) + comparison
    lines += ["", "2. Envelope rise against frequency, model", "",
              f"The table gives the rise of env for a {1e3 * SWEEP_AMPLITUDE:g} mV tone at "
              f"{len(FREQUENCIES)} frequencies from 100 Hz to 10 kHz, evenly spaced on a log scale, "
              "at each corner on the model.", ""]
    rows = []
    for index, frequency in enumerate(FREQUENCIES):
        cells = [f"{frequency:.1f}"]
        for corner in CORNERS:
            value = sweeps[corner][index]
            cells.append("failed" if value is None else f"{value:.2f}")
        rows.append(cells)
    lines += table(["frequency (Hz)"] + [f"{corner} (mV)" for corner in CORNERS], rows, left=0)

    lines += ["", "3. Headline figures, model", "",
              "The table gives the greatest rise, its frequency, the rise at 1 kHz and the "
              "frequencies where the rise falls 10 dB under the 1 kHz rise.", ""]
    rows = []
    for corner in CORNERS:
        values = sweeps[corner]
        if any(value is None for value in values):
            rows.append([corner, "failed", "", "", "", ""])
            continue
        rise = np.array(values)
        one_k = rise[int(np.argmin(np.abs(FREQUENCIES - 1e3)))]
        low, high = band_edges(FREQUENCIES, rise, one_k)
        peak = int(np.argmax(rise))
        rows.append([corner, f"{rise[peak]:.2f} mV", f"{FREQUENCIES[peak]:.0f} Hz", f"{one_k:.2f} mV",
                     "below 100 Hz" if low is None else f"{low:.0f} Hz",
                     "above 10 kHz" if high is None else f"{high:.0f} Hz"])
    lines += table(["corner", "greatest rise", "at", "rise at 1 kHz", "-10 dB below", "-10 dB above"],
                   rows)
    return lines + failure_section(4, failures)


def amplitude_record(stamp, comparison, sweep, failures):
    lines = heading("Envelope attack and release against tone amplitude", stamp) + comparison
    lines += ["", "2. Envelope against amplitude, model", "",
              f"The table gives the envelope of a {AMPLITUDE_FREQUENCY / 1e3:g} kHz tone at tt on the "
              "model for each amplitude (peak). The attack is the time from the start of the tone "
              "until env stays within 10 % of its final rise, the release the time from its end "
              "until env stays within 5 mV of idle, and bp is taken over the tone.", ""]
    rows, undecided = [], []
    for amplitude, figures in zip(AMPLITUDES, sweep):
        if figures is None:
            rows.append([f"{1e3 * amplitude:g}", "failed", "", "", "", "", ""])
            continue
        attack = figures["attack_ms"]
        if attack is None:
            undecided.append(f"{1e3 * amplitude:g} mV (ripple {figures['ripple_mv']:.2f} mV, band "
                             f"{post.ATTACK_BAND * figures['rise_mv']:.2f} mV)")
        rows.append([f"{1e3 * amplitude:g}", f"{figures['rise_mv']:.2f}", f"{figures['ripple_mv']:.2f}",
                     "undecided" if attack is None else f"{attack:.2f}", f"{figures['release_ms']:.2f}",
                     f"{figures['bp_low_v']:.4f}", f"{figures['bp_high_v']:.4f}"])
    lines += table(["amplitude (mV)", "rise (mV)", "ripple (mV)", "attack (ms)", "release (ms)",
                    "least bp (V)", "greatest bp (V)"], rows, left=0)
    lines += ["", "The attack ends where a trough of env last dips under the band, so it moves in "
              "steps of about one period of the tone."]
    if undecided:
        lines += ["", "The attack is undecided where the ripple of env is wider than the 10 % band "
                  "around the final rise, because env then leaves the band in every period of the "
                  "tone. This happens at " + ", ".join(undecided) + "."]
    return lines + failure_section(3, failures)


def failure_section(number, failures):
    lines = ["", f"{number}. Failures", ""]
    return lines + ([f"  {text}" for text in failures] or ["  none"])


def number(value):
    return f"{value:.8e}"


def data_tables(stamp, sweeps, transistor):
    """Plot data beside the records, written only when every point was measured."""
    with (SCRATCH / "envelope_frequency.txt").open("w") as table_file:
        table_file.write(" ".join(["frequency"] + [f"rise_{corner}" for corner in CORNERS]) + "\n")
        for index, frequency in enumerate(FREQUENCIES):
            values = [frequency] + [1e-3 * sweeps[corner][index] for corner in CORNERS]
            table_file.write(" ".join(number(value) for value in values) + "\n")
    points = sorted((frequency, transistor[name]["rise_mv"])
                    for name, _, frequency, _ in COMPARISON[:3])
    with (SCRATCH / "envelope_transistors.txt").open("w") as table_file:
        table_file.write("frequency rise_tt\n")
        for frequency, rise in points:
            table_file.write(f"{number(frequency)} {number(1e-3 * rise)}\n")
    (SCRATCH / "commit").write_text(stamp + "\n")


# ---------------------------------------------------------------- main
def transistor_runs(model_tt):
    """Burst bench at tt and the 250 mV tone on transistors."""
    burst = signoff_sim("burst", "tt")
    extracted(burst)
    printed = post.Figures()
    post.post_burst(burst, printed)
    values = dict(line.split(" = ") for line in printed if " = " in line)
    figures = {name: {"rise_mv": float(values[f"env_{name}_mv"])} for name in ("250", "4k")}
    figures["1k"] = {"rise_mv": float(values["env_1k_mv"]), "ripple_mv": float(values["ripple_1k_mv"]),
                     "attack_ms": float(values["attack_1k_ms"]), "release_ms": float(values["release_ms"])}

    folder = run_tones(DECK, [model_tt / "header.spice", model_tt / "cells.spice"], (),
                       [COMPARISON[3]], SCRATCH / "transistor_tones")
    figures["overload"] = tone_figures(folder, "overload", 1e3, OVERLOAD_RECORD)
    return figures


def model_runs(models, failures):
    def includes(corner):
        return [models[corner] / "header.spice", models[corner] / "model_params.spice"]

    folder = run_tones(MODEL_DECK, includes("tt"), OSDI, COMPARISON, SCRATCH / "model_tones")
    comparison = {name: tone_figures(folder, name, frequency, record, envelope_only=record == 0.0)
                  for name, _, frequency, record in COMPARISON}

    sweeps = {}
    for corner in CORNERS:
        tones = [(f"{index:02d}", SWEEP_AMPLITUDE, frequency, 0.0)
                 for index, frequency in enumerate(FREQUENCIES)]
        folder = run_tones(MODEL_DECK, includes(corner), OSDI, tones, SCRATCH / "model_frequency" / corner)
        sweeps[corner] = [guarded(failures["frequency"], f"{corner}, {frequency:.1f} Hz",
                                  lambda: tone_figures(folder, name, frequency, 0.0, True)["rise_mv"])
                          for name, _, frequency, _ in tones]

    tones = [(f"{round(1e3 * amplitude)}mv", amplitude, AMPLITUDE_FREQUENCY, OVERLOAD_RECORD)
             for amplitude in AMPLITUDES]
    folder = run_tones(MODEL_DECK, includes("tt"), OSDI, tones, SCRATCH / "model_amplitude")
    amplitude = [guarded(failures["amplitude"], f"tt, {1e3 * level:g} mV",
                         lambda: tone_figures(folder, name, AMPLITUDE_FREQUENCY, record))
                 for name, level, _, record in tones]
    return comparison, sweeps, amplitude


def main():
    missing = [str(path) for path in OSDI if not path.is_file()]
    if missing:
        sys.exit(f"model_records: compiled model missing ({', '.join(missing)}); run make model")
    dirty = git("status", "--porcelain") != ""
    stamp = git("rev-parse", "--short", "HEAD") + (", tree with uncommitted changes" if dirty
                                                    else ", clean tree")
    failures = {"frequency": [], "amplitude": []}
    try:
        # the model fit at tt comes first, because the transistor tone takes its header and cells
        models = {"tt": signoff_sim("model", "tt")}
        extracted(models["tt"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_runs, models["tt"])
            for corner in CORNERS[1:]:
                models[corner] = signoff_sim("model", corner)
            agreement = {corner: bench_figures(models[corner]) for corner in CORNERS}
            comparison, sweeps, amplitude = model_runs(models, failures)
            transistor = transistors.result()
    except MeasurementError as error:
        sys.exit(f"model_records: {error}")

    section, off = comparison_section(transistor, comparison, agreement)
    RECORDS.mkdir(parents=True, exist_ok=True)
    records = {"envelope_frequency.txt": frequency_record(stamp, section, sweeps, failures["frequency"]),
               "envelope_amplitude.txt": amplitude_record(stamp, section, amplitude, failures["amplitude"])}
    for name, lines in records.items():
        (RECORDS / name).write_text("\n".join(lines) + "\n")
        print(f"wrote doc/records/{name}")
    if not failures["frequency"]:
        data_tables(stamp, sweeps, transistor)
        print("wrote build/records/envelope_frequency.txt and envelope_transistors.txt")
    for text in off:
        print(f"model off by over {LIMIT_PCT:g} %: {text}")
    for text in failures["frequency"] + failures["amplitude"]:
        print(f"failed: {text}")
    sys.exit(1 if failures["frequency"] or failures["amplitude"] else 0)


if __name__ == "__main__":
    main()
