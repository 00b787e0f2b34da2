#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py
# Datasheet plots from signoff sim run folders
# ------------------------------------------------------------------------------

import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from duiband import MeasurementError
from duiband.gm import gm_flatness
from duiband.post import GM_SPAN, RELEASE_RECORD, TONE_LENGTH, TONE_START
from duiband.waveform import check_span, read_table

# ---------------------------------------------------------------- figure style
CORNERS = ["tt", "slow_cold", "fast_hot"]
STYLE   = {"tt":        {"color": "black",    "linestyle": "-"},
           "slow_cold": {"color": "tab:blue", "linestyle": "--"},
           "fast_hot":  {"color": "tab:red",  "linestyle": "-."}}
SIZE    = (5.6, 3.4)
DPI     = 100
F0_LOW  = 750.0
F0_HIGH = 1250.0
TITLE_WIDTH = 90

# the model bench leaves the model channel's AC in this sub-folder
MODEL_BENCH = "model"
MODEL_TABLE = "channel_model/ac.txt"

# tables that sweeps/model_records.py leaves beside its records
ENVELOPE_TABLE = "envelope_frequency.txt"
TRANSISTOR_TABLE = "envelope_transistors.txt"


# ---------------------------------------------------------------- run folders
def run_folder(root, bench, corner):
    folder = Path(root) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder of {bench} at {corner}")
    return folder


def run_commit(folder):
    """Commit stamped beside a run when it was copied out of build/signoff."""
    path = folder / "commit"
    text = path.read_text().strip() if path.is_file() else ""
    if not text:
        raise MeasurementError(f"{path}: no commit stamp, so the run can't be named")
    return text


def core_view(folder):
    """View of the OTA core in a transistor run, read from the netlist it simulated."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no cells netlist, so the view can't be named")
    if not re.search(r"^\* ota_core, extracted by Magic", path.read_text(), re.MULTILINE):
        raise MeasurementError(f"{path}: ota_core is not the extracted layout in this run")
    return "extracted core"


def one_commit(folders):
    # Runs of one figure must come from one commit, so the figure names a single run.
    commits = {run_commit(folder) for folder in folders}
    if len(commits) != 1:
        raise MeasurementError(f"runs of one figure from several commits: {sorted(commits)}")
    return commits.pop()


def report(png, folders, commit):
    print(f"{png}: commit {commit}")
    for folder in folders:
        print(f"  {folder}")


def finish(figure, png, title, commit):
    lines = textwrap.wrap(title, TITLE_WIDTH) + [f"run of commit {commit}"]
    figure.suptitle("\n".join(lines), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------- bandpass response
def bandpass_table(path):
    frequency, magnitude = read_table(path, ["frequency", "bp_mag"])
    check_span(path, frequency, 100.0, 10e3, "frequency")
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{path}: bp_mag not positive, no dB value")
    return frequency, 20 * np.log10(magnitude)


def plot_bandpass(runs, models, png):
    """|bp| at each corner on transistors, with the model's curve over it."""
    views = {core_view(folder) for folder in runs.values()}
    folders = list(runs.values()) + list(models.values())
    commit = one_commit(folders)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(F0_LOW, F0_HIGH, color="tab:green", alpha=0.12, linewidth=0,
                 label=f"f0 limit, {F0_LOW:.0f} to {F0_HIGH:.0f} Hz")
    for corner, folder in runs.items():
        frequency, gain = bandpass_table(folder / "ac.txt")
        axes.semilogx(frequency, gain, label=corner, **STYLE[corner])
    for corner, folder in models.items():
        frequency, gain = bandpass_table(folder / MODEL_TABLE)
        axes.semilogx(frequency, gain, color=STYLE[corner]["color"], linestyle=":",
                      linewidth=2, label=f"{corner}, model")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|bp / vin| (dB)")
    axes.set_xlim(100, 10e3)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower center")

    title = (f"ac bench ({' and '.join(sorted(views))}) and model bench (model), "
             f"bandpass at bp, {', '.join(runs)}")
    finish(figure, png, title, commit)
    report(png, folders, commit)


# ---------------------------------------------------------------- OTA transconductance
def plot_gm(runs, png):
    views = {core_view(folder) for folder in runs.values()}
    commit = one_commit(runs.values())

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(-1e3 * GM_SPAN, 1e3 * GM_SPAN, color="tab:green", alpha=0.10, linewidth=0,
                 label=f"+-{1e3 * GM_SPAN:.0f} mV span")
    for edge in (-1e3 * GM_SPAN, 1e3 * GM_SPAN):
        axes.axvline(edge, color="tab:green", linestyle=":", linewidth=1)
    for corner, folder in runs.items():
        path = folder / "gm.txt"
        vd, current = read_table(path, ["vd", "iout"])
        gm0, deviation = gm_flatness(vd, current, GM_SPAN)
        gm = np.gradient(current, vd)
        axes.plot(1e3 * vd, 100 * (gm / gm0 - 1), **STYLE[corner],
                  label=f"{corner}, Gm(0) = {1e9 * gm0:.1f} nS, {deviation:.2f} %")

    axes.set_xlabel("differential input vd (mV)")
    axes.set_ylabel("Gm / Gm(0) - 1, normalised (%)")
    axes.set_xlim(-160, 160)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower center")

    title = f"gm bench, ota_div2, {', '.join(runs)}, {' and '.join(sorted(views))}"
    finish(figure, png, title, commit)
    report(png, runs.values(), commit)


# ---------------------------------------------------------------- tone burst
def plot_burst(folder, corner, png):
    view = core_view(folder)
    commit = one_commit([folder])

    path = folder / "burst_1k.txt"
    time, env, bp = read_table(path, ["time", "v(env)", "v(bp)"])
    check_span(path, time, 0.0, TONE_START + TONE_LENGTH + RELEASE_RECORD, "time")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(1e3 * TONE_START, 1e3 * (TONE_START + TONE_LENGTH), color="tab:green",
                 alpha=0.08, linewidth=0, label="1 kHz, 100 mV-peak tone")
    axes.plot(1e3 * time, bp, color="tab:blue", linewidth=0.6, label="bp")
    axes.plot(1e3 * time, env, color="tab:red", linewidth=1.4, label="env")

    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 1e3 * time[-1])
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower right")

    title = f"burst bench, 1 kHz tone burst, {corner}, {view}"
    finish(figure, png, title, commit)
    report(png, [folder], commit)


# ---------------------------------------------------------------- envelope against frequency
def plot_envelope_frequency(records, png):
    """Model rise against tone frequency at each corner, with the transistor
    points of the burst bench at tt, from the model records' own tables."""
    commit = run_commit(records)
    path = records / ENVELOPE_TABLE
    frequency, *rises = read_table(path, ["frequency"] + [f"rise_{corner}" for corner in CORNERS])
    check_span(path, frequency, 100.0, 10e3, "frequency")
    points, point_rises = read_table(records / TRANSISTOR_TABLE, ["frequency", "rise_tt"], min_rows=3)
    if np.any(np.concatenate(rises + [point_rises]) <= 0):
        raise MeasurementError(f"{records}: a rise is not positive, no log value")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, rise in zip(CORNERS, rises):
        axes.loglog(frequency, 1e3 * rise, label=f"{corner}, model", **STYLE[corner])
    axes.loglog(points, 1e3 * point_rises, linestyle="none", marker="o", markersize=5,
                markerfacecolor="none", color="tab:green", markeredgewidth=1.4,
                label="tt, transistors")

    axes.set_xlabel("tone frequency (Hz)")
    axes.set_ylabel("env rise (mV)")
    axes.set_xlim(100, 10e3)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left")

    title = (f"model records (burst_tone_model.sp), env rise for 100 mV tones, {', '.join(CORNERS)}, "
             "model, with burst bench points at tt (extracted core)")
    finish(figure, png, title, commit)
    report(png, [records], commit)


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) != 3:
        print("usage: plots.py RUNS RECORDS OUTPUT (RUNS holds BENCH/CORNER run folders, "
              "RECORDS the tables of the model records)", file=sys.stderr)
        return 2
    root, records, output = Path(argv[0]), Path(argv[1]), Path(argv[2])

    try:
        plot_bandpass({corner: run_folder(root, "ac", corner) for corner in CORNERS},
                      {corner: run_folder(root, MODEL_BENCH, corner) for corner in CORNERS},
                      output / "bandpass.png")
        plot_gm({corner: run_folder(root, "gm", corner) for corner in CORNERS},
                output / "gm.png")
        plot_burst(run_folder(root, "burst", "tt"), "tt", output / "burst.png")
        plot_envelope_frequency(records, output / "envelope_frequency.png")
    except MeasurementError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
