# ------------------------------------------------------------------------------
# gm.py
# Transconductance flatness from a DC sweep
# ------------------------------------------------------------------------------

import numpy as np

from duiband import MeasurementError


def gm_flatness(vd, current, span):
    """Return (gm0, deviation in %) of dI/dVd over |vd| <= span, against its
    value at vd = 0. The output current must rise with vd."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd[0] > -span * (1 - 1e-9) or vd[-1] < span * (1 - 1e-9):
        raise MeasurementError(f"sweep {vd[0]:g} to {vd[-1]:g} V does not cover +-{span:g} V")

    gm = np.gradient(current, vd)
    gm0 = float(np.interp(0.0, vd, gm))
    if gm0 <= 0:
        raise MeasurementError(f"Gm at zero is {gm0:.3g} S, not positive (inverted output?)")

    inside = np.abs(vd) <= span * (1 + 1e-9)
    deviation = 100 * np.max(np.abs(gm[inside] / gm0 - 1))
    return gm0, float(deviation)
