# ------------------------------------------------------------------------------
# bank.py
# Figures of the three-channel octave bank
# ------------------------------------------------------------------------------

from itertools import combinations

import numpy as np

from duiband import MeasurementError
from duiband.ac import centre_and_q
from duiband.noise import CONTRIBUTORS, integrated_noise
from duiband.settle import startup_time
from duiband.waveform import check_span, read_table

CHANNELS = ("500", "1k", "2k")

# ---------------------------------------------------------------- bench settings
# These must match the decks.
IDLE_OFFSET_LIMIT = 0.05
COVERAGE_START = 500.0
COVERAGE_STOP = 2000.0
RAMP_END = 100e-6
STARTUP_RECORD = 6e-3
TAPS = [f"i(vtap_{ota}_{channel})" for channel in CHANNELS for ota in ("in", "q", "fb", "i", "pk", "cmp")]


# ---------------------------------------------------------------- coverage
def coverage_dip_db(frequency, magnitudes, start, stop):
    """Return how far in dB the largest of several magnitude responses falls
    under 1 (0 dB) at its lowest point from start to stop, positive when it
    dips. Each response is taken as linear in dB against log frequency between
    the points of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitudes = np.array(magnitudes, dtype=float, ndmin=2)
    if magnitudes.shape[1] != len(frequency) or len(frequency) < 2:
        raise MeasurementError("each response needs one magnitude at every frequency")
    if np.any(frequency <= 0) or np.any(magnitudes <= 0):
        raise MeasurementError("frequency and magnitude must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    if frequency[0] > start or frequency[-1] < stop:
        raise MeasurementError(f"sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"it does not cover {start:g} to {stop:g} Hz")

    log_f = np.log10(frequency)
    levels = 20 * np.log10(magnitudes)
    low, high = np.log10(start), np.log10(stop)

    # The upper envelope of straight pieces is lowest at a sweep point, at an
    # end of the span or where two responses cross, so only those are tried.
    points = [low, high] + [x for x in log_f if low < x < high]
    for a, b in combinations(range(len(levels)), 2):
        difference = levels[a] - levels[b]
        for k in np.nonzero(difference[:-1] * difference[1:] < 0)[0]:
            x = log_f[k] + (log_f[k + 1] - log_f[k]) * difference[k] / (difference[k] - difference[k + 1])
            if low <= x <= high:
                points.append(x)

    points = np.array(points)
    envelope = np.max([np.interp(points, log_f, level) for level in levels], axis=0)
    return float(-np.min(envelope))


# ---------------------------------------------------------------- benches
def post_bank_ac(folder, out):
    names = [f"v({node}_{channel})" for channel in CHANNELS for node in ("bp", "lp", "env")]
    *levels, vcm = read_table(folder / "op.txt", names + ["v(vcm)"], min_rows=1)
    idle = {name[2:-1]: 1e3 * (level[0] - vcm[0]) for name, level in zip(names, levels)}
    for node, offset in idle.items():
        out.add(f"{node}_idle_mv", offset)
    latched = [node for node, offset in idle.items()
               if not node.startswith("env") and abs(offset) > 1e3 * IDLE_OFFSET_LIMIT]
    if latched:
        raise MeasurementError(f"{', '.join(latched)} idle over {1e3 * IDLE_OFFSET_LIMIT:g} mV "
                               "from vcm; the loops are not at their operating point")

    path = folder / "ac.txt"
    frequency, *magnitudes = read_table(path, ["frequency"] + [f"bp_{channel}_mag" for channel in CHANNELS])
    dip = coverage_dip_db(frequency, magnitudes, COVERAGE_START, COVERAGE_STOP)

    centre = {}
    for channel, magnitude in zip(CHANNELS, magnitudes):
        centre[channel], q = centre_and_q(frequency, magnitude)
        out.add(f"f0_{channel}_hz", centre[channel])
        out.add(f"q_{channel}", q)
    out.add("ratio_1k_500", centre["1k"] / centre["500"])
    out.add("ratio_2k_1k", centre["2k"] / centre["1k"])
    out.add("coverage_dip_db", dip)


def post_bank_startup(folder, out):
    path = folder / "bank_startup.txt"
    time, *currents = read_table(path, ["time"] + TAPS)
    check_span(path, time, RAMP_END, STARTUP_RECORD, "time")
    out.add("startup_ms", 1e3 * startup_time(time, currents, RAMP_END))


def post_bank_noise(folder, out):
    for channel in CHANNELS:
        total, devices = integrated_noise(folder / f"noise_{channel}.txt")
        out.add(f"vn_{channel}_uvrms", 1e6 * total)
        for name, value in devices[:CONTRIBUTORS]:
            out.note(f"contributor at bp_{channel}, {name}: {1e6 * value:.1f} uV rms")
