#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py
# Shortest block benches at the crossings of the ranges
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/duiband.toml"
SCRATCH = ROOT / "build" / "crossings"
RECORDS = {False: ROOT / "doc" / "records" / "crossings.txt",
           True: ROOT / "doc" / "records" / "crossings_schematic.txt"}
MODEL_RECORD = ROOT / "doc" / "records" / "model_crossings.txt"

# ---------------------------------------------------------------- benches and samples
# The ac mismatch rows are run with 30 samples, the count that sign-off holds
# them to at every corner, and the headroom rows with the 10 of their rows.
BENCHES = {"gm": 0, "ota_char": 0, "ac": 30, "headroom": 10, "startup": 0, "supply": 0}
MODEL_BENCHES = {"model": 0}

# ---------------------------------------------------------------- overload tone
# The leg squeeze is deepest at sf, 1.62 V and 0 C, so the 250 mV tone is
# compared with the transistors there.
TONE_CROSSING = "sf_1v62_0c"
TONE_LIMIT_PCT = 10.0

# ---------------------------------------------------------------- crossings
# ss keeps high R and C and ff keeps low R and C, as in the CI corners, so only
# supply and temperature are crossed. sf and fs take the R and C that push f0
# the same way as the supply and temperature: low when high and hot, high when
# low and cold.
CROSSINGS = [
    {"name": "ss_1v62_70c", "process": "ss", "vdd": 1.62, "temp": 70, "res": "high", "cap": "high"},
    {"name": "ff_1v98_0c",  "process": "ff", "vdd": 1.98, "temp": 0,  "res": "low",  "cap": "low"},
    {"name": "ff_1v62_70c", "process": "ff", "vdd": 1.62, "temp": 70, "res": "low",  "cap": "low"},
    {"name": "ss_1v98_0c",  "process": "ss", "vdd": 1.98, "temp": 0,  "res": "high", "cap": "high"},
    {"name": "sf_1v98_70c", "process": "sf", "vdd": 1.98, "temp": 70, "res": "low",  "cap": "low"},
    {"name": "fs_1v98_70c", "process": "fs", "vdd": 1.98, "temp": 70, "res": "low",  "cap": "low"},
    {"name": "sf_1v62_0c",  "process": "sf", "vdd": 1.62, "temp": 0,  "res": "high", "cap": "high"},
    {"name": "fs_1v62_0c",  "process": "fs", "vdd": 1.62, "temp": 0,  "res": "high", "cap": "high"},

    # Slow devices at the low supply and cold have the least leg headroom, the
    # slowest start-up and the most mirror phase lag, and low MIM capacitance
    # gives the OTAs' own parasitics their largest share of C1 and C2.
    {"name": "ss_1v62_0c_low_rc", "process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"},

    # Fast devices hot at the high supply have the most leakage, the lowest
    # output resistance (Q falls with g_out/Gm) and the largest supply term of
    # Gm, so they are held against high MIM capacitance there.
    {"name": "ff_1v98_70c_high_rc", "process": "ff", "vdd": 1.98, "temp": 70, "res": "high", "cap": "high"},
]

# keys of the sign-off configuration that the scratch one leaves out
DROPPED = {"name", "include", "corner", "spec", "rebuilt", "fault", "goal"}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    sys.exit(f"crossings: no TOML form for {value!r}")


def toml_text(data):
    scalars = [f"{key} = {toml_value(value)}" for key, value in data.items()
               if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    lines = scalars + [""]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += [f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()] + [""]
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += [f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in entry.items()] + [""]
    return "\n".join(lines)


# ---------------------------------------------------------------- scratch configuration
def scratch_config(benches=BENCHES, name="crossings"):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = []
    for path in includes:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    rows += config.get("spec", [])
    rows = [row for row in rows if row["figure"].split(".")[0] in benches]

    # A row's corners name CI corners, so it is judged at every crossing instead.
    scratch = {"name": name, **{key: value for key, value in config.items() if key not in DROPPED}}
    scratch["corner"] = CROSSINGS
    scratch["spec"] = [{key: value for key, value in row.items() if key not in ("corners", "reason")}
                       for row in rows]
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / f"{name}.toml"
    path.write_text(toml_text(scratch))
    return config, rows, path


def view(config, schematic):
    if schematic:
        return "schematic of every leaf (signoff sim --schematic)"
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell or "parasitics" in cell]
    if "layout" in config.get("library", {}) or "parasitics" in config.get("library", {}):
        drawn = config["library"]["cells"]
    if drawn:
        return f"extracted {', '.join(drawn)} (layout key in {CONFIG}), schematic elsewhere"
    return f"schematic (no layout key in {CONFIG})"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# ---------------------------------------------------------------- reading a row line
def figure(row, state, detail):
    """The figure text of a judged row line, or None if it can't be read."""
    value = detail.split(" ", 1)[0]
    try:
        if not math.isfinite(float(value)):
            return None
    except ValueError:
        return None
    if row.get("statistic") == "3sigma":
        ends = re.search(r"3sigma of (\d+) samples; 2 values from (\S+) to (\S+?),?(\s|$)", detail)
        return ends and (ends[1], f"{ends[2]} to {ends[3]}")
    samples = re.search(r"; (\d+) values from", detail)
    return (samples[1] if samples else "-"), value


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f">= {row['min']:g} {unit}".strip()
    return f"<= {row['max']:g} {unit}".strip()


def judge(row, lines, schematic=False):
    """samples, figure and result of one row at one crossing, and whether it failed."""
    pattern = re.compile(rf"^row {re.escape(row['name'])}, ([^:]+): (.*)$")
    match = next((pattern.match(line) for line in lines if pattern.match(line)), None)
    if match is None:
        return "-", "none", "no figure", True
    state, detail = match[1], match[2]

    # signoff sim names the view of a schematic run in each row line
    view = " on the schematic"
    if schematic:
        state = state[:-len(view)] if state.endswith(view) else f"{state} (view not named)"
    if state not in ("met", "missed"):
        return "-", "none", state, True
    read = figure(row, state, detail)
    if read is None:
        return "-", "unreadable", "not read", True
    stretch = row.get("stretch", False)
    result = state + (" (stretch)" if stretch else "")
    return read[0], read[1], result, state == "missed" and not stretch


# ---------------------------------------------------------------- runs
def run(path, rows, schematic, benches=BENCHES, keep=None):
    """Each bench at each crossing; keep(crossing, bench) copies out a run's
    folder before the next run of that bench empties it."""
    tables, notes, failed = {}, [], False
    for crossing in CROSSINGS:
        name = crossing["name"]
        table = []
        for bench, samples in benches.items():
            command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", name,
                       "-j", str(len(os.sched_getaffinity(0)))]
            if schematic:
                command.append("--schematic")
            if samples:
                command += ["--samples", str(samples)]
            start = time.monotonic()
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            print(f"{name} {bench}: {time.monotonic() - start:.1f} s, exit {result.returncode}", flush=True)
            lines = (result.stdout + result.stderr).splitlines()
            if result.returncode not in (0, 1):
                failed = True
                error = next((line for line in lines if "ERROR" in line), lines[-1] if lines else "no output")
                notes.append(f"{name} {bench}: signoff sim exited {result.returncode}: {error}")
            elif keep:
                keep(name, bench)
            for row in rows:
                if row["figure"].split(".")[0] == bench:
                    samples_run, text, verdict, miss = judge(row, lines, schematic)
                    failed |= miss
                    table.append((row["name"], bench, samples_run, text, limit(row), verdict))
        tables[name] = table
    return tables, notes, failed


# ---------------------------------------------------------------- record
def describe(crossing):
    text = f"{crossing['process']}, {crossing['vdd']} V, {crossing['temp']} C"
    if "res" in crossing:
        text += f", R and C {crossing['res']}"
    return text + ("" if "res" in crossing else ", R and C typical")


def crossing_tables(tables, header):
    """The record's table of each crossing, numbered, columns aligned."""
    lines = []
    for number, crossing in enumerate(CROSSINGS, 1):
        table = [header] + tables[crossing["name"]]
        widths = [max(len(str(entry[k])) for entry in table) for k in range(len(header))]
        lines += ["", f"{number}. {crossing['name']}: {describe(crossing)}", ""]
        for entry in table:
            cells = [str(cell).ljust(width) if k in (0, 1, 5) else str(cell).rjust(width)
                     for k, (cell, width) in enumerate(zip(entry, widths))]
            lines.append("  ".join(cells).rstrip())
    return lines


def record(config, rows, tables, notes, commit, clean, schematic):
    held = [f"{row['name']} ({', '.join(row['corners'])})" for row in rows if "corners" in row]
    lines = [f"Crossings of the specification's ranges, generated by sweeps/crossings.py (make crossings).",
             f"Commit {commit}, {'clean tree' if clean else 'tree with uncommitted changes'}.",
             f"View: {view(config, schematic)}.",
             "Each bench ran once at each crossing through signoff sim, ac with "
             f"{BENCHES['ac']} mismatch samples and headroom with {BENCHES['headroom']}.",
             "A 3sigma row shows mean - 3 sigma to mean + 3 sigma, a row of every sample its worst sample.",
             "Rows held at fewer corners in sign-off are judged here at every crossing: " + ", ".join(held) + "."]

    header = ("row", "bench", "samples", "figure", "limit", "result")
    lines += crossing_tables(tables, header)

    misses = [f"{name} {entry[0]}: {entry[3]} against {entry[4]}, {entry[5]}"
              for name, table in tables.items() for entry in table if entry[5] != "met" and entry[5] != "met (stretch)"]
    lines += ["", f"{len(CROSSINGS) + 1}. Misses and failures", ""]
    lines += [f"  {text}" for text in misses + notes] or ["  none"]
    RECORDS[schematic].parent.mkdir(parents=True, exist_ok=True)
    RECORDS[schematic].write_text("\n".join(lines) + "\n")
    return misses + notes


# ---------------------------------------------------------------- model at the crossings
def keep_model(scratch_name):
    def keep(crossing, bench):
        source = ROOT / "build" / "signoff" / f"{scratch_name}.sim.{bench}" / "spec" / bench / crossing
        target = SCRATCH / "model" / crossing
        shutil.rmtree(target, ignore_errors=True)
        if source.is_dir():
            shutil.copytree(source, target)
    return keep


def model_figures(crossing):
    """Figures that the model bench printed at a crossing, or None."""
    path = SCRATCH / "model" / crossing / "command.log"
    if not path.is_file():
        return None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            return None
    return figures


def agreement_lines(notes):
    """Table of both views and the leg squeeze of the peak OTA at each crossing."""
    from sweeps.model_records import table

    keys = ("f0_hz", "f0_model_hz", "q", "q_model", "env_rise_mv", "env_rise_model_mv",
            "div1_inp_squeeze_pct", "div1_inn_squeeze_pct", "div1_law_rms_pct")
    rows = []
    for crossing in CROSSINGS:
        figures = model_figures(crossing["name"])
        if figures is None or any(key not in figures for key in keys):
            rows.append([crossing["name"], "failed"] + [""] * 8)
            notes.append(f"{crossing['name']} model: no figures of both views in the bench's log")
            continue
        rows.append([crossing["name"], f"{figures['f0_hz']:.1f} Hz", f"{figures['f0_model_hz']:.1f} Hz",
                     f"{figures['q']:.3f}", f"{figures['q_model']:.3f}", f"{figures['env_rise_mv']:.2f} mV",
                     f"{figures['env_rise_model_mv']:.2f} mV", f"{figures['div1_inp_squeeze_pct']:.2f} %",
                     f"{figures['div1_inn_squeeze_pct']:.2f} %", f"{figures['div1_law_rms_pct']:.2f} %"])
    return table(["crossing", "f0 transistors", "f0 model", "Q transistors", "Q model", "env transistors",
                  "env model", "squeeze inp", "squeeze inn", "law rms"], rows)


def overload_tone(notes):
    """The 250 mV, 1 kHz tone at TONE_CROSSING on transistors and on the model
    fitted there, with the rows of the comparison and the misses."""
    from duiband import MeasurementError
    from duiband.model_bench import OSDI
    from sweeps import model_records

    folder = SCRATCH / "model" / TONE_CROSSING
    tone = [entry for entry in model_records.COMPARISON if entry[0] == "overload"]
    entries = [entry for entry in model_records.COMPARED if entry[1] == "overload"]
    entries.insert(1, ("env ripple, 1 kHz, 250 mV", "overload", "ripple_mv", "mV", "burst_tone.sp"))
    try:
        model_records.extracted(folder)
        if not (folder / "model_params.spice").is_file():
            raise MeasurementError(f"{folder}: no model_params.spice, the model bench did not fit")
        figures = {}
        for view, deck, includes, osdi in (
                ("transistors", model_records.DECK, [folder / "header.spice", folder / "cells.spice"], ()),
                ("model", model_records.MODEL_DECK, [folder / "header.spice", folder / "model_params.spice"],
                 OSDI)):
            start = time.monotonic()
            out = model_records.run_tones(deck, includes, osdi, tone, SCRATCH / "tone" / view)
            figures[view] = {"overload": model_records.tone_figures(out, "overload", 1e3,
                                                                    model_records.OVERLOAD_RECORD)}
            print(f"{TONE_CROSSING} tone on {view}: {time.monotonic() - start:.1f} s", flush=True)
    except MeasurementError as error:
        notes.append(f"{TONE_CROSSING} 250 mV tone: {error}")
        return ["  failed, see the list of misses and failures"], []
    rows, off = model_records.comparison_rows(figures["transistors"], figures["model"], entries)
    for row in rows:
        row[4] = f"{TONE_LIMIT_PCT:g} %"
        label = row[0]
        row.append("missed" if any(text.startswith(label + ":") for text in off) else "met")
    lines = model_records.table(["figure", "transistors", "model", "difference", "limit", "result"], rows)
    return lines, [f"{TONE_CROSSING} {text}" for text in off]


def model_record(config, rows, tables, notes, commit, clean):
    header = ("row", "bench", "samples", "figure", "limit", "result")
    lines = ["Channel model against the transistors at the crossings of the specification's ranges, "
             "generated by sweeps/crossings.py --model (make crossings).",
             f"Commit {commit}, {'clean tree' if clean else 'tree with uncommitted changes'}.",
             f"View: {view(config, False)}. The model bench fits the model at each crossing from block "
             "runs of that view and compares the two views there.",
             "The model bench ran once at each crossing through signoff sim. Its rows are judged at every "
             "crossing with the limits of sign-off."]
    lines += crossing_tables(tables, header)

    section = len(CROSSINGS) + 1
    lines += ["", f"{section}. Both views at each crossing", "",
              "The table gives f0 and Q of the channel's AC and the envelope rise of the peak detector "
              "alone (5 ms, 1 kHz, 100 mV) in both views, the current that ota_div1 loses with inp or "
              "inn 0.6 V above vcm (block sweeps, transistors) and the residual of its fitted law.", ""]
    lines += agreement_lines(notes)

    tone_lines, tone_misses = overload_tone(notes)
    lines += ["", f"{section + 1}. 250 mV, 1 kHz tone at {TONE_CROSSING}", "",
              f"The table compares a 250 mV, 1 kHz tone of 20 ms on transistors "
              f"(benches/model/burst_tone.sp) with the model fitted at {TONE_CROSSING} "
              "(benches/model/burst_tone_model.sp). A difference is (model - transistors) / transistors, "
              "and for bp it is taken on the swing from vcm (0.28 V).", ""]
    lines += tone_lines

    misses = [f"{name} {entry[0]}: {entry[3]} against {entry[4]}, {entry[5]}"
              for name, table in tables.items() for entry in table if entry[5] not in ("met", "met (stretch)")]
    misses += tone_misses
    lines += ["", f"{section + 2}. Misses and failures", ""]
    lines += [f"  {text}" for text in misses + notes] or ["  none"]
    MODEL_RECORD.parent.mkdir(parents=True, exist_ok=True)
    MODEL_RECORD.write_text("\n".join(lines) + "\n")
    return misses + notes


def main():
    mode = sys.argv[1:]
    if mode not in ([], ["--schematic"], ["--model"]):
        sys.exit("usage: crossings.py [--schematic | --model]")
    commit = git("rev-parse", "HEAD")
    clean = git("status", "--porcelain") == ""
    if mode == ["--model"]:
        config, rows, path = scratch_config(MODEL_BENCHES, "model_crossings")
        tables, notes, failed = run(path, rows, False, MODEL_BENCHES, keep_model("model_crossings"))
        listed = model_record(config, rows, tables, notes, commit, clean)
        failed = failed or bool(listed)
        written = MODEL_RECORD
    else:
        schematic = mode == ["--schematic"]
        config, rows, path = scratch_config()
        tables, notes, failed = run(path, rows, schematic)
        listed = record(config, rows, tables, notes, commit, clean, schematic)
        written = RECORDS[schematic]
    print(f"wrote {written.relative_to(ROOT)}")
    for text in listed:
        print(text)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
