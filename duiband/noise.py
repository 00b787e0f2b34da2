# ------------------------------------------------------------------------------
# noise.py
# Integrated output noise and its largest contributors
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from duiband import MeasurementError

CONTRIBUTORS = 6


def integrated_noise(path):
    """Return the total output noise in V rms of an integrated .noise plot
    written by wrdata, and the share of each device, largest first."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] \
        if path.is_file() else []
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: expected a header and one row of integrated noise")
    try:
        values = dict(zip(lines[0], (float(value) for value in lines[1])))
    except ValueError:
        raise MeasurementError(f"{path}: not a number in the row")
    total = values.get("onoise_total")
    if total is None:
        raise MeasurementError(f"{path}: no onoise_total")

    # ngspice names a device's share onoise_total.DEVICE (onoise_total_DEVICE for
    # resistors) and its parts DEVICE.id, DEVICE.1overf and so on, so a total is
    # a name that extends no other name
    names = dict.fromkeys(name for name in values if re.match(r"onoise_total[._]", name))

    def extends_another(name):
        return any(name[:cut] in names for cut, mark in enumerate(name) if mark in "._")

    devices = {name[len("onoise_total") + 1:]: values[name] for name in names
               if not extends_another(name)}
    return total, sorted(devices.items(), key=lambda item: -item[1])
