# ------------------------------------------------------------------------------
# waveform.py
# Reader for ngspice wrdata tables
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from duiband import MeasurementError


# wrdata writes every value as d.dddddddde+dd, so a shorter field is a cut line
NUMBER = re.compile(r"^-?\d\.\d{6,}e[+-]\d{2,3}$")


def read_table(path, columns, min_rows=2):
    """Return the named columns of a wrdata file written with wr_vecnames and
    wr_singlescale, as numpy arrays in the order asked for."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column in header {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        if not all(NUMBER.match(field) for field in fields):
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: scale {header[0]} is not increasing")

    picked = []
    for name in columns:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}, header is {header}")
        picked.append(data[:, header.index(name)])
    return picked


def check_span(path, scale, start, stop, name="scale"):
    """Fail unless the scale covers start to stop, so a truncated run is caught."""
    tolerance = 1e-9 * max(abs(start), abs(stop))
    if scale[0] > start + tolerance or scale[-1] < stop - tolerance:
        raise MeasurementError(
            f"{path}: {name} runs {scale[0]:g} to {scale[-1]:g}, "
            f"{start:g} to {stop:g} needed (truncated run?)")
