# ------------------------------------------------------------------------------
# ac.py
# Centre frequency and Q from a bandpass response
# ------------------------------------------------------------------------------

import numpy as np

from duiband import MeasurementError


def centre_and_q(frequency, magnitude):
    """Return (f0, q) of a bandpass magnitude response: f0 at the peak, q as f0
    over the bandwidth between the two points 3.01 dB below it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("frequency and magnitude must be positive")

    log_f = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    if peak == 0 or peak == len(level) - 1:
        raise MeasurementError(f"peak at the edge of the sweep ({frequency[peak]:g} Hz)")

    # parabola through the three points around the peak, in log frequency
    x = log_f[peak - 1:peak + 2]
    y = level[peak - 1:peak + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    shift = float(np.clip(shift, x[0] - x[1], x[2] - x[1]))
    f0 = 10 ** (x[1] + shift)
    top = a * shift ** 2 + b * shift + c

    edge = top - 10 * np.log10(2)
    below = np.nonzero(level[:peak] < edge)[0]
    above = np.nonzero(level[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasurementError("sweep does not reach 3 dB below the peak on both sides")

    i = below[-1]
    f_low = 10 ** np.interp(edge, level[i:i + 2], log_f[i:i + 2])
    j = peak + above[0]
    f_high = 10 ** np.interp(edge, level[j - 1:j + 1][::-1], log_f[j - 1:j + 1][::-1])
    return f0, f0 / (f_high - f_low)
