#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py
# Shortest block benches at the crossings of the ranges
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/duiband.toml"
SCRATCH = ROOT / "build" / "crossings"
RECORDS = {False: ROOT / "doc" / "records" / "crossings.txt",
           True: ROOT / "doc" / "records" / "crossings_schematic.txt"}

# ---------------------------------------------------------------- benches and samples
# The ac mismatch rows are run with 30 samples, the count that sign-off holds
# them to at every corner, and the headroom rows with the 10 of their rows.
BENCHES = {"gm": 0, "ota_char": 0, "ac": 30, "headroom": 10, "startup": 0, "supply": 0}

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
def scratch_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = []
    for path in includes:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    rows += config.get("spec", [])
    rows = [row for row in rows if row["figure"].split(".")[0] in BENCHES]

    # A row's corners name CI corners, so it is judged at every crossing instead.
    scratch = {"name": "crossings", **{key: value for key, value in config.items() if key not in DROPPED}}
    scratch["corner"] = CROSSINGS
    scratch["spec"] = [{key: value for key, value in row.items() if key not in ("corners", "reason")}
                       for row in rows]
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / "crossings.toml"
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
def run(path, rows, schematic):
    tables, notes, failed = {}, [], False
    for crossing in CROSSINGS:
        name = crossing["name"]
        table = []
        for bench, samples in BENCHES.items():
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
    for number, crossing in enumerate(CROSSINGS, 1):
        table = [header] + tables[crossing["name"]]
        widths = [max(len(str(entry[k])) for entry in table) for k in range(len(header))]
        lines += ["", f"{number}. {crossing['name']}: {describe(crossing)}", ""]
        for entry in table:
            cells = [str(cell).ljust(width) if k in (0, 1, 5) else str(cell).rjust(width)
                     for k, (cell, width) in enumerate(zip(entry, widths))]
            lines.append("  ".join(cells).rstrip())

    misses = [f"{name} {entry[0]}: {entry[3]} against {entry[4]}, {entry[5]}"
              for name, table in tables.items() for entry in table if entry[5] != "met" and entry[5] != "met (stretch)"]
    lines += ["", f"{len(CROSSINGS) + 1}. Misses and failures", ""]
    lines += [f"  {text}" for text in misses + notes] or ["  none"]
    RECORDS[schematic].parent.mkdir(parents=True, exist_ok=True)
    RECORDS[schematic].write_text("\n".join(lines) + "\n")
    return misses + notes


def main():
    schematic = sys.argv[1:] == ["--schematic"]
    if sys.argv[1:] and not schematic:
        sys.exit("usage: crossings.py [--schematic]")
    commit = git("rev-parse", "HEAD")
    clean = git("status", "--porcelain") == ""
    config, rows, path = scratch_config()
    tables, notes, failed = run(path, rows, schematic)
    listed = record(config, rows, tables, notes, commit, clean, schematic)
    print(f"wrote {RECORDS[schematic].relative_to(ROOT)}")
    for text in listed:
        print(text)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
