# ------------------------------------------------------------------------------
# spice.py
# Deck preparation and batch ngspice runs of the model bench
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from duiband import MeasurementError

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# ngspice reports a failed line, a missing model or an unknown node on a line
# of its own and may still exit with 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (subckt|model)|"
                     r"no such (vector|variable)|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE | re.MULTILINE)


def prepare(deck, includes=(), osdi=(), replace=None):
    """Text of a committed deck with its own includes made absolute, the
    given files included after the title line and OSDI libraries loaded at
    the start of its control section. `replace` maps a line to another."""
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck}: empty deck")
    text = [lines[0]] + [f".include {Path(path).resolve()}" for path in includes]
    controls = 0
    for line in lines[1:]:
        if replace and line in replace:
            line = replace[line]
        match = INCLUDE.match(line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(deck.parent / match[1]).resolve()}"
        text.append(line)
        if line.strip().lower() == ".control":
            controls += 1
            text += [f"pre_osdi {Path(path).resolve()}" for path in osdi]
    if osdi and controls != 1:
        raise MeasurementError(f"{deck}: {controls} control sections, one is needed to load the model")
    return "\n".join(text) + "\n"


def run(text, folder, name, outputs):
    """Run a deck in batch mode in its own folder and fail unless ngspice
    exits cleanly, logs no error and writes every expected output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {result.returncode}"
        raise MeasurementError(f"{folder / name}.sp: ngspice failed ({reason}); see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"{folder / name}.sp: no {output} written; see {name}.log")
    return folder
