# ------------------------------------------------------------------------------
# settle.py
# Settling, envelope and start-up figures of transients
# ------------------------------------------------------------------------------

import numpy as np

from duiband import MeasurementError

FLOOR = 1e-3


def level(time, signal, start, stop):
    """Mean of a signal over [start, stop), so a step at `stop` is left out."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time < stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"record does not cover {start:g} to {stop:g} s")
    return float(np.mean(np.asarray(signal)[inside]))


def settle_time(time, signal, start, target, tolerance, hold):
    """Time after `start` from which the signal stays within `tolerance` of
    `target` to the end of the record. The record must end at least `hold`
    seconds after that time, or the signal is taken as not settled."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] < start:
        raise MeasurementError(f"record ends at {time[-1]:g} s, before {start:g} s")

    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - target) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"not within {tolerance:g} of {target:g} by the end of the record")

    # crossing between the last sample outside and the next one inside
    edge = target + np.sign(signal[last] - target) * tolerance
    t0, t1 = time[last], time[last + 1]
    v0, v1 = signal[last], signal[last + 1]
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    if time[-1] - crossing < hold:
        raise MeasurementError(f"settled at {crossing:g} s, under {hold:g} s before the end of the record")
    return float(crossing - start)


def envelope_response(time, envelope, tone_end, frequency, idle):
    """Crest of the envelope over the last full period of a tone, over its idle
    level, in volts."""
    time = np.asarray(time, dtype=float)
    start = tone_end - 1.0 / frequency
    if time[0] > start or time[-1] < tone_end:
        raise MeasurementError(f"record does not cover the last period {start:g} to {tone_end:g} s")
    _, crest = extremes(time, envelope, start, tone_end)
    return float(crest - idle)


def extremes(time, signal, start, stop):
    """Least and greatest value of a signal over [start, stop], with the
    values at both ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate([signal[inside], np.interp([start, stop], time, signal)])
    return float(np.min(values)), float(np.max(values))


def envelope_ripple(time, envelope, tone_end, frequency, periods=2, resolution=16):
    """Peak-to-peak of the envelope over the last `periods` full periods of a
    tone, in volts."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    start = tone_end - periods * period
    low, high = extremes(time, envelope, start, tone_end)

    # A coarse record can step over the troughs, so it is refused rather than
    # giving a ripple that is too small.
    window = time[(time >= start) & (time <= tone_end)]
    steps = np.diff(np.concatenate([[start], window, [tone_end]]))
    if np.max(steps) > period / resolution:
        raise MeasurementError(f"time step of {np.max(steps):g} s in the last periods, "
                               f"over 1/{resolution} of the {period:g} s period")
    return high - low


def attack_time(time, envelope, tone_start, tone_end, frequency, idle, band=0.1, hold_periods=2):
    """Time from the start of a tone until the envelope stays within `band` of
    its final rise, judged up to the end of the tone. The final rise is the
    envelope response, and the envelope must hold the band for at least
    `hold_periods` periods before the tone ends."""
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    rise = envelope_response(time, envelope, tone_end, frequency, idle)
    if rise < FLOOR:
        raise MeasurementError(f"the envelope rose {1e3 * rise:.3g} mV, under the "
                               f"{1e3 * FLOOR:g} mV floor, so it has no attack")
    if time[0] > tone_start:
        raise MeasurementError(f"record starts at {time[0]:g} s, after the tone at {tone_start:g} s")

    # record cut at the end of the tone, the last value interpolated
    during = time < tone_end
    cut_time = np.append(time[during], tone_end)
    cut_envelope = np.append(envelope[during], np.interp(tone_end, time, envelope))

    try:
        return settle_time(cut_time, cut_envelope, tone_start, idle + rise, band * rise,
                           hold=hold_periods / frequency)
    except MeasurementError as error:
        raise MeasurementError(f"attack undecided, the record cut at the end of the tone "
                               f"({tone_end:g} s): {error}")


def rejection_db(main, other):
    """Envelope rejection in dB from two raw responses, each taken as 1 mV when
    under it. The flag is true when the other response was under the floor, so
    the figure is a lower bound."""
    return (float(20 * np.log10(max(main, FLOOR) / max(other, FLOOR))),
            other < FLOOR * (1 - 1e-9))


def startup_time(time, currents, ramp_end, tolerance=0.05, final_span=0.1):
    """Time after the ramp until every current stays within `tolerance` of its
    final value, taken as the mean over the last `final_span` of the record."""
    time = np.asarray(time, dtype=float)
    record = time[-1] - time[0]
    worst = 0.0
    for current in currents:
        current = np.asarray(current, dtype=float)
        final = level(time, current, time[-1] - final_span * record, time[-1])
        if final <= 0:
            raise MeasurementError(f"final tap current {final:g} A is not positive")
        settled = settle_time(time, current, ramp_end, final, tolerance * final,
                              hold=final_span * record)
        worst = max(worst, settled)
    return worst


def step_overshoot(time, signal, step_time, before, final):
    """Overshoot of a step response in % of the step, zero when none."""
    time = np.asarray(time, dtype=float)
    step = final - before
    if abs(step) <= 0:
        raise MeasurementError("the output did not move after the step")
    after = np.asarray(signal)[time >= step_time]
    peak = np.max(after) if step > 0 else np.min(after)
    return float(max(0.0, 100 * (peak - final) / step))
