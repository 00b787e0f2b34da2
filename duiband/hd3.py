# ------------------------------------------------------------------------------
# hd3.py
# Third harmonic of a settled tone
# ------------------------------------------------------------------------------

import numpy as np

from duiband import MeasurementError


def harmonic_dbc(time, signal, frequency, start, periods, order=3, points=512):
    """Return the level of harmonic `order` against the fundamental, in dBc, over
    a whole number of periods from `start`, after resampling evenly."""
    time = np.asarray(time, dtype=float)
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"record {time[0]:g} to {time[-1]:g} s does not cover "
                               f"{start:g} to {stop:g} s")

    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    harmonic = spectrum[order * periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental in the record")
    return float(20 * np.log10(max(harmonic, 1e-300) / fundamental))
