# ------------------------------------------------------------------------------
# modes.py
# Figures of channel enable and the wake comparators
# ------------------------------------------------------------------------------

import numpy as np

from duiband import MeasurementError
from duiband.settle import extremes, level, settle_time
from duiband.waveform import check_span, read_table

CHANNELS = ("500", "1k", "2k")
OTAS = ("in", "q", "fb", "i", "pk")
VCM = 0.28

# ---------------------------------------------------------------- bench timing
# These must match the sources in the decks.
TRIM_HOLD = 0.2e-3
TRIM_WINDOWS = {                     # (code, rising window, falling window)
    "low": ((1.0e-3, 2.7e-3), (2.7e-3, 4.4e-3)),
    "high": ((4.45e-3, 7.6e-3), (7.6e-3, 9.3e-3)),
}
TRIM_END = 9.3e-3

SWITCHED = (0.2e-3, 0.7e-3)
SHORTED = (1.3e-3, 1.8e-3)
MODE_WINDOWS = {"all": (0.2e-3, 0.7e-3), "500": (7e-3, 8e-3), "1k": (13e-3, 14e-3),
                "2k": (19e-3, 20e-3), "off": (25e-3, 26e-3)}
SUPPLY_END = 26e-3

ENABLE_TIME = 40e-3
ENABLE_END = 110e-3
ENABLE_BAND = 2e-3
ENABLE_FINAL = 5e-3
ENABLE_DRIFT = 0.5e-3

TRIM_CODES = (0, 1, 63, 64, 127, 128, 191, 192, 254, 255)
CODE_PERIOD = 6.4e-3
RAMP_START, RAMP_TOP, RAMP_END = 0.2e-3, 3.2e-3, 6.2e-3
TRIM_SLOPE = 20.0                    # V/s of the muted ramps
HYSTERESIS_START, HYSTERESIS_TOP, HYSTERESIS_END = 64.5e-3, 80.5e-3, 96.5e-3
HYSTERESIS_SLOPE = 5.0
TRIM_PAIRS = ((0, 1), (63, 64), (127, 128), (191, 192), (254, 255))
DRIFT_TARGETS = (235, 280, 325)
DRIFT_TEMPERATURES = {"cold": 0, "hot": 70}
REFERENCE_TEMPERATURE = 27
DRIFT_RAMP = (1.6e-3, 4.6e-3, 7.6e-3)      # up from, down from, end

CHANGE_TIMES = {"off": 21.5e-3, "on": 31.5e-3}
CHANGE_WINDOW = 10e-3
CHANGE_END = 42e-3
TONE_FREQUENCY = 500.0


# ---------------------------------------------------------------- crossings
def crossing(time, signal, threshold, start, stop, rising):
    """Time of the first crossing of `threshold` inside [start, stop] in the
    given direction, interpolated. The signal must start the window on the
    other side, or the crossing is outside the window and nothing is decided."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - threshold
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record does not cover {start:g} to {stop:g} s")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    sign = 1.0 if rising else -1.0
    if sign * np.interp(start, time, signal) >= 0:
        raise MeasurementError(f"already {'above' if rising else 'below'} {threshold:g} at {start:g} s")
    for index in inside[:-1]:
        if sign * signal[index] < 0 <= sign * signal[index + 1]:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = signal[index], signal[index + 1]
            return float(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} "
                           f"between {start:g} and {stop:g} s")


def transition(time, signal, threshold, start, stop):
    """Time and direction (+1 rising, -1 falling) of the first crossing of
    `threshold` inside [start, stop], interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - threshold
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record does not cover {start:g} to {stop:g} s")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        if signal[index] * signal[index + 1] < 0 or (signal[index] != 0 and signal[index + 1] == 0):
            t0, t1 = time[index], time[index + 1]
            v0, v1 = signal[index], signal[index + 1]
            return float(t0 + (t1 - t0) * (-v0) / (v1 - v0)), (1 if v1 > v0 else -1)
    raise MeasurementError(f"no crossing of {threshold:g} between {start:g} and {stop:g} s")


# ---------------------------------------------------------------- benches
def post_cmp_trim(folder, out):
    """Muted trips of env_cmp at the codes next to each carry and at both
    ends, and its threshold and hysteresis at code 128."""
    path = folder / "cmp_trim.txt"
    time, env, output, vdd, vcm = read_table(path, ["time", "v(env)", "v(out)", "v(vdd)", "v(vcm)"])
    check_span(path, time, 0.0, HYSTERESIS_END, "time")
    half = 0.5 * float(np.mean(vdd))
    relative = env - vcm

    # Each ramp's first crossing is read whichever way out moves, so that a
    # comparator of the wrong polarity still gives figures, and the polarity
    # is a figure of its own.
    trips, lags, directions = {}, {}, []
    for number, code in enumerate(TRIM_CODES):
        start = number * CODE_PERIOD
        up, rising_way = transition(time, output, half, start + RAMP_START, start + RAMP_TOP)
        down, _ = transition(time, output, half, start + RAMP_TOP, start + RAMP_END)
        rising, falling = np.interp([up, down], time, relative)
        trips[code] = 0.5 * (rising + falling)
        lags[code] = 0.5 * (rising - falling) / TRIM_SLOPE
        directions.append(rising_way)

    # the decision time of the muted ramps corrects the slower hysteresis ramps
    lag = lags[128]
    up, _ = transition(time, output, half, HYSTERESIS_START, HYSTERESIS_TOP)
    down, _ = transition(time, output, half, HYSTERESIS_TOP, HYSTERESIS_END)
    rising = float(np.interp(up, time, relative)) - lag * HYSTERESIS_SLOPE
    falling = float(np.interp(down, time, relative)) + lag * HYSTERESIS_SLOPE

    steps = [trips[upper] - trips[lower] for lower, upper in TRIM_PAIRS]
    out.add("trip_0_mv", 1e3 * trips[0])
    out.add("trip_128_mv", 1e3 * trips[128])
    out.add("trip_255_mv", 1e3 * trips[255])
    out.add("step_max_mv", 1e3 * max(steps))
    out.add("step_least_mv", 1e3 * min(steps))
    out.add("decision_us", 1e6 * lag)
    out.add("threshold_mv", 1e3 * (rising - trips[128]))
    out.add("hysteresis_mv", 1e3 * (rising - falling))
    out.add("polarity", min(directions))


def ramp_trip(path):
    """Muted trip from a ramp up and down about it, the mean of the two
    crossings, in volts against vcm."""
    time, env, output, vdd, vcm = read_table(path, ["time", "v(env)", "v(out)", "v(vdd)", "v(vcm)"])
    check_span(path, time, 0.0, DRIFT_RAMP[-1], "time")
    half = 0.5 * float(np.mean(vdd))
    up = crossing(time, output, half, DRIFT_RAMP[0], DRIFT_RAMP[1], rising=True)
    down = crossing(time, output, half, DRIFT_RAMP[1], DRIFT_RAMP[2], rising=False)
    return float(np.mean(np.interp([up, down], time, env - vcm)))


def post_cmp_drift(folder, out):
    """Move of the muted trip from 27 C at each end of the temperature range,
    the worst of the three searched targets, with its sign."""
    for name, temperature in DRIFT_TEMPERATURES.items():
        moves = []
        for target in DRIFT_TARGETS:
            reference = ramp_trip(folder / f"cmp_drift_{REFERENCE_TEMPERATURE}_{target}")
            moves.append(ramp_trip(folder / f"cmp_drift_{temperature}_{target}") - reference)
        out.add(f"drift_{name}_mv", 1e3 * max(moves, key=abs))


def post_modes_trim(folder, out):
    """Trip of each comparator at codes 0 and 255 against env's own idle level."""
    path = folder / "modes_trim.txt"
    names = ([f"v(env_{c})" for c in CHANNELS] + [f"v(hold_{c})" for c in CHANNELS]
             + [f"v(cmp_{c})" for c in CHANNELS] + ["v(vcm)", "v(vdd)"])
    time, *columns = read_table(path, ["time"] + names)
    check_span(path, time, 0.0, TRIM_END, "time")
    env = dict(zip(CHANNELS, columns[0:3]))
    hold = dict(zip(CHANNELS, columns[3:6]))
    cmp = dict(zip(CHANNELS, columns[6:9]))
    vcm, vdd = columns[9], columns[10]
    half = 0.5 * float(np.mean(vdd))

    for channel in CHANNELS:
        idle = float(np.interp(TRIM_HOLD, time, hold[channel]) - np.interp(TRIM_HOLD, time, vcm))
        ramp = env[channel] - hold[channel]
        trips = {}
        for end, (rising, falling) in TRIM_WINDOWS.items():
            up = crossing(time, cmp[channel], half, *rising, rising=True)
            down = crossing(time, cmp[channel], half, *falling, rising=False)
            trips[end] = 0.5 * (np.interp(up, time, ramp) + np.interp(down, time, ramp))
        out.add(f"env_{channel}_idle_mv", 1e3 * idle)
        out.add(f"trim_low_{channel}_mv", -1e3 * trips["low"])
        out.add(f"trim_high_{channel}_mv", 1e3 * trips["high"])


def post_modes_supply(folder, out):
    """Tap currents with and without chan_gate's switches, the comparators'
    currents and the supply in each mode."""
    path = folder / "modes_supply.txt"
    taps = [f"i(vtap_{ota}_{c})" for c in CHANNELS for ota in OTAS + ("cmp",)]
    comparators = [f"i(vcmpdd{c})" for c in CHANNELS]
    time, supply, *columns = read_table(path, ["time", "i(vdd)"] + comparators + taps)
    check_span(path, time, 0.0, SUPPLY_END, "time")
    currents = dict(zip(comparators + taps, columns))

    shifts, comparator_shifts = [], []
    for channel in CHANNELS:
        for ota in OTAS + ("cmp",):
            current = currents[f"i(vtap_{ota}_{channel})"]
            switched = level(time, current, *SWITCHED)
            shorted = level(time, current, *SHORTED)
            if shorted <= 0:
                raise MeasurementError(f"tap {ota}_{channel} carries {shorted:g} A with its switch shorted")
            shift = 100 * abs(switched / shorted - 1)
            (comparator_shifts if ota == "cmp" else shifts).append(shift)
    out.add("tap_shift_pct", max(shifts))
    out.add("tap_shift_cmp_pct", max(comparator_shifts))

    for channel in CHANNELS:
        out.add(f"cmp_{channel}_na", 1e9 * level(time, currents[f"i(vcmpdd{channel})"], *MODE_WINDOWS["all"]))
    out.add("idd_all_ua", -1e6 * level(time, supply, *MODE_WINDOWS["all"]))
    for mode in ("500", "1k", "2k", "off"):
        out.add(f"idd_{mode}_na", -1e9 * level(time, supply, *MODE_WINDOWS[mode]))


def post_modes_enable(folder, out):
    """Time after the enable until each env stays within 2 mV of its idle
    level, and how far the parking left bp and lp from vcm."""
    path = folder / "modes_enable.txt"
    names = ([f"v(env_{c})" for c in CHANNELS] + [f"v(bp_{c})" for c in CHANNELS]
             + [f"v(lp_{c})" for c in CHANNELS] + ["v(vcm)"])
    time, *columns = read_table(path, ["time"] + names)
    check_span(path, time, 0.0, ENABLE_END, "time")
    env = dict(zip(CHANNELS, columns[0:3]))
    bp = dict(zip(CHANNELS, columns[3:6]))
    lp = dict(zip(CHANNELS, columns[6:9]))
    vcm = columns[9]

    for channel in CHANNELS:
        final = level(time, env[channel], ENABLE_END - ENABLE_FINAL, ENABLE_END)
        before = level(time, env[channel], ENABLE_END - 2 * ENABLE_FINAL, ENABLE_END - ENABLE_FINAL)
        if abs(final - before) > ENABLE_DRIFT:
            raise MeasurementError(f"env_{channel} still moves {1e3 * (final - before):.3g} mV "
                                   f"in the last {1e3 * ENABLE_FINAL:g} ms, so its idle level is not known")
        settled = settle_time(time, env[channel], ENABLE_TIME, final, ENABLE_BAND, hold=ENABLE_FINAL)
        parked = max(abs(np.interp(ENABLE_TIME, time, node[channel] - vcm)) for node in (bp, lp))
        out.add(f"settle_{channel}_ms", 1e3 * settled)
        out.add(f"park_{channel}_mv", 1e3 * parked)


def post_modes_change(folder, out):
    """Rise of env_2k against vcm and the move of vcm after ch500 is turned
    off at a crest of its tone and on again."""
    path = folder / "modes_change.txt"
    time, env, env_500, bp_500, vcm = read_table(
        path, ["time", "v(env_2k)", "v(env_500)", "v(bp_500)", "v(vcm)"])
    check_span(path, time, 0.0, CHANGE_END, "time")
    relative = env - vcm

    # the change must find ch500 near a crest of its band, or it moves no charge
    change = CHANGE_TIMES["off"]
    _, crest = extremes(time, bp_500, change - 1 / TONE_FREQUENCY, change)
    here = float(np.interp(change, time, bp_500))
    if here - VCM < 0.5 * (crest - VCM) or crest - VCM < 0.02:
        raise MeasurementError(f"bp_500 is {1e3 * (here - VCM):.3g} mV from vcm at the change, "
                               f"its crest {1e3 * (crest - VCM):.3g} mV")

    for name, change in CHANGE_TIMES.items():
        _, before = extremes(time, relative, change - CHANGE_WINDOW, change)
        _, after = extremes(time, relative, change, change + CHANGE_WINDOW)
        low, high = extremes(time, vcm, change, change + CHANGE_WINDOW)
        out.add(f"env_2k_rise_{name}_mv", 1e3 * (after - before))
        out.add(f"vcm_move_{name}_mv", 1e3 * max(abs(low - VCM), abs(high - VCM)))
    out.add("env_500_crest_mv", 1e3 * (extremes(time, env_500, 0.0, CHANGE_TIMES["off"])[1] - VCM))


BENCHES = {
    "cmp_trim": post_cmp_trim,
    "cmp_drift": post_cmp_drift,
    "modes_trim": post_modes_trim,
    "modes_supply": post_modes_supply,
    "modes_enable": post_modes_enable,
    "modes_change": post_modes_change,
}
