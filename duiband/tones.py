# ------------------------------------------------------------------------------
# tones.py
# Tone, step and bias-coupling figures of the bank
# ------------------------------------------------------------------------------

import math

import numpy as np

from duiband import MeasurementError
from duiband.hd3 import harmonic_dbc
from duiband.settle import (FLOOR, attack_time, envelope_response, envelope_ripple, extremes,
                            level, rejection_db, settle_time)
from duiband.waveform import check_span, read_table

# ---------------------------------------------------------------- bench timing
# These must match the sources in the decks.
TONE_START   = 1e-3
IDLE_WINDOW  = 0.5e-3
TONE_LEAST   = 20e-3
PERIODS_LEAST = 8
STEP_TIME    = 1e-3
STEP_RECORD  = 25e-3

# ---------------------------------------------------------------- envelope, in periods of the centre
CENTRES = {"500": 500.0, "1k": 1e3, "2k": 2e3}
TONES = {"125": 125.0, "250": 250.0, "500": 500.0, "1k": 1e3, "2k": 2e3, "4k": 4e3, "8k": 8e3}
RELEASE_TAIL_PERIODS = 40
RELEASE_HOLD_PERIODS = 5
RELEASE_BAND         = 5e-3
RIPPLE_PERIODS       = 2
ATTACK_BAND          = 0.1
ATTACK_HOLD_PERIODS  = 2

# Two octaves off each channel's centre, the channel whose rejection a tone gives
JUDGED = {"125": "500", "250": "1k", "500": "2k", "2k": "500", "4k": "1k", "8k": "2k"}

# ---------------------------------------------------------------- step and overload
RINGDOWN_BAND   = 1e-3
SETTLED_WINDOW  = 5e-3
OVERLOAD_TONE   = 1e3
OVERLOAD_SETTLE = 10e-3
OVERLOAD_LENGTH = 20e-3
COUPLED_TAPS = [f"{ota}_{channel}" for channel in ("500", "2k") for ota in ("in", "q", "fb", "i", "pk")]
# The tone must reach ch1k, or an unchanged tap proves nothing: 250 mV through
# the channel's unit gain at its centre, less its compression, is well over
# the 100 mV of the tone benches.
OVERLOAD_SWING_LEAST = 0.1


def tone_periods(frequency):
    """Whole periods of a bank tone: at least eight, and at least 20 ms."""
    return max(PERIODS_LEAST, math.ceil(TONE_LEAST * frequency - 1e-9))


def tone_end(frequency):
    return TONE_START + tone_periods(frequency) / frequency


def time_mean(time, signal, start, stop):
    """Mean of a signal over [start, stop] weighted by time, so that the
    simulator's uneven steps do not bias it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasurementError(f"record does not cover {start:g} to {stop:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / (2 * (stop - start)))


# ---------------------------------------------------------------- tone benches
def read_tone(folder, stem, frequency, channels, tail, extra=()):
    path = folder / f"{stem}.txt"
    columns = [f"v(env_{channel})" for channel in channels] + list(extra)
    time, *signals = read_table(path, ["time"] + columns)
    check_span(path, time, 0.0, tone_end(frequency) + tail, "time")
    return time, dict(zip(columns, signals))


def response(time, env, frequency):
    """Idle level and rise of one envelope over a tone, in volts."""
    idle = level(time, env, TONE_START - IDLE_WINDOW, TONE_START)
    return idle, envelope_response(time, env, tone_end(frequency), frequency, idle)


def centre_figures(time, env, bp, centre):
    """Ripple, attack, release and HD3 of a channel at its own centre."""
    idle, _ = response(time, env, centre)
    end = tone_end(centre)
    ripple = envelope_ripple(time, env, end, centre, RIPPLE_PERIODS)
    attack = attack_time(time, env, TONE_START, end, centre, idle, ATTACK_BAND, ATTACK_HOLD_PERIODS)
    release = settle_time(time, env, end, idle, RELEASE_BAND, hold=RELEASE_HOLD_PERIODS / centre)

    # HD3 over the second half of the tone, once bp has settled
    periods = tone_periods(centre)
    settled = periods // 2
    hd3 = harmonic_dbc(time, bp, centre, TONE_START + settled / centre, periods - settled)
    return ripple, attack, release, hd3


def judged_rejection(folder, channel, off_rise):
    """Rejection of a channel from its own 20 ms centre tone, run in the same
    deck, and the off-centre rise. The flag marks a lower bound."""
    centre = CENTRES[channel]
    time, signals = read_tone(folder, f"centre_{channel}", centre, [channel], 0.0)
    _, main = response(time, signals[f"v(env_{channel})"], centre)
    if main < FLOOR:
        raise MeasurementError(f"ch{channel} rose {1e3 * main:.3g} mV at its own centre, under the "
                               f"{1e3 * FLOOR:g} mV floor, so it has no rejection")
    rejection, bound = rejection_db(main, off_rise)
    return main, rejection, bound


def post_tone(folder, out, name):
    frequency = TONES[name]
    own = name if name in CENTRES else None
    tail = RELEASE_TAIL_PERIODS / frequency if own else 0.0
    extra = [f"v(bp_{own})"] if own else []
    time, signals = read_tone(folder, f"tone_{name}", frequency, CENTRES, tail, extra)

    rises = {}
    for channel in CENTRES:
        _, rises[channel] = response(time, signals[f"v(env_{channel})"], frequency)
        out.add(f"env_{channel}_mv", 1e3 * rises[channel])

    if own:
        ripple, attack, release, hd3 = centre_figures(time, signals[f"v(env_{own})"],
                                                      signals[f"v(bp_{own})"], frequency)
        out.add(f"ripple_{own}_mv", 1e3 * ripple)
        out.add(f"attack_{own}_ms", 1e3 * attack)
        out.add(f"release_{own}_ms", 1e3 * release)
        out.add(f"release_{own}_periods", release * frequency)
        out.add(f"hd3_{own}_dbc", hd3)

    judged = JUDGED.get(name)
    if judged:
        main, rejection, bound = judged_rejection(folder, judged, rises[judged])
        out.add(f"centre_{judged}_mv", 1e3 * main)
        out.add(f"rej_{judged}_db", rejection)
        if bound:
            out.note(f"note: the {name} Hz response of ch{judged} is under the 1 mV floor, "
                     f"so rej_{judged}_db is a lower bound")


def tone_post(name):
    def post(folder, out):
        post_tone(folder, out, name)
    post.__name__ = f"post_bank_tone_{name}"
    return post


# ---------------------------------------------------------------- step
def ringdown_time(time, signal, step_time, tolerance=RINGDOWN_BAND, window=SETTLED_WINDOW):
    """Time after a step until the signal stays within `tolerance` of its own
    settled level, the mean over the last `window` of the record."""
    time = np.asarray(time, dtype=float)
    if time[-1] - window < step_time:
        raise MeasurementError(f"record ends at {time[-1]:g} s, too short for a settled level "
                               f"after the step at {step_time:g} s")
    settled = time_mean(time, signal, time[-1] - window, time[-1])
    return settled, settle_time(time, signal, step_time, settled, tolerance, hold=window)


def post_bank_step(folder, out):
    path = folder / "step.txt"
    names = [f"{node}_{channel}" for channel in CENTRES for node in ("bp", "lp")]
    time, *signals = read_table(path, ["time"] + [f"v({name})" for name in names])
    check_span(path, time, 0.0, STEP_TIME + STEP_RECORD, "time")
    waves = dict(zip(names, signals))
    for channel in CENTRES:
        _, ringdown = ringdown_time(time, waves[f"bp_{channel}"], STEP_TIME)
        out.add(f"ringdown_{channel}_ms", 1e3 * ringdown)
    for channel in CENTRES:
        lp = waves[f"lp_{channel}"]
        before = level(time, lp, STEP_TIME - IDLE_WINDOW, STEP_TIME)
        after = time_mean(time, lp, time[-1] - SETTLED_WINDOW, time[-1])
        out.add(f"lp_{channel}_shift_mv", 1e3 * (after - before))


# ---------------------------------------------------------------- bias coupling
def tap_shifts(time, currents, idle_window, tone_window):
    """Idle mean, mean over the tone and change in % of idle of each tap."""
    shifts = []
    for current in currents:
        idle = time_mean(time, current, *idle_window)
        if idle <= 0:
            raise MeasurementError(f"idle tap current {idle:g} A is not positive")
        tone = time_mean(time, current, *tone_window)
        shifts.append((idle, tone, 100 * (tone - idle) / idle))
    return shifts


def post_bank_overload(folder, out):
    path = folder / "overload.txt"
    columns = [f"i(vtap_{tap})" for tap in COUPLED_TAPS]
    time, bp, *currents = read_table(path, ["time", "v(bp_1k)"] + columns)
    end = TONE_START + OVERLOAD_LENGTH
    check_span(path, time, 0.0, end, "time")
    low, high = extremes(time, bp, TONE_START + OVERLOAD_SETTLE, end)
    swing = (high - low) / 2
    out.note(f"bp_1k swings {1e3 * swing:.1f} mV peak over the last 10 ms of the tone")
    if swing < OVERLOAD_SWING_LEAST:
        raise MeasurementError(f"bp_1k swings {1e3 * swing:.3g} mV peak during the tone, under "
                               f"{1e3 * OVERLOAD_SWING_LEAST:g} mV, so the tone did not reach the bank")
    shifts = tap_shifts(time, currents, (TONE_START - IDLE_WINDOW, TONE_START),
                        (TONE_START + OVERLOAD_SETTLE, end))
    out.add("tap_shift_pct", max(abs(shift) for _, _, shift in shifts))
    for tap, (idle, tone, shift) in zip(COUPLED_TAPS, shifts):
        out.note(f"tap {tap}: {1e9 * idle:.4f} nA idle, {1e9 * tone:.4f} nA during the tone, {shift:+.3f} %")


BENCHES = {f"bank_tone_{name}": tone_post(name) for name in TONES}
BENCHES["bank_step"] = post_bank_step
BENCHES["bank_overload"] = post_bank_overload
