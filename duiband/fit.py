# ------------------------------------------------------------------------------
# fit.py
# Parameter fits of the channel model from block runs
# ------------------------------------------------------------------------------

import math

import numpy as np

from duiband import MeasurementError

# ---------------------------------------------------------------- bounds
# Each fit states the bound on its own residual. A search that ends within
# EDGE of either end of its range is refused, because the optimum may lie
# outside it.
LAW_RMS = 0.02              # of imax
LAW_PEAK = 0.04             # of imax, the plateaus differ by up to 5 %
PLATEAU_FLAT = 0.05         # change of |i| over the last 100 mV of the sweep
ATANH_SPAN = 0.9            # share of imax inside which p is fitted
RAIL_PEAK = 0.05            # of imax / 2
RAIL_RANGE = (2e-3, 0.3)    # V
RECTIFIER_SPAN = (10e-12, 50e-9)
RECTIFIER_RMS = 0.15        # in ln(i)
LEAK_RMS = 0.02             # of il
LEAK_RANGE = (1e-3, 0.5)    # V
EDGE = 0.01
PHASE_RANGE = (-45.0, 0.0)  # deg


def _check(v, *columns, name="curve"):
    v = np.asarray(v, dtype=float)
    if len(v) < 5:
        raise MeasurementError(f"{name}: {len(v)} points, too few to fit")
    for column in columns:
        if len(column) != len(v) or not np.all(np.isfinite(column)):
            raise MeasurementError(f"{name}: columns of unequal length or not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasurementError(f"{name}: sweep is not increasing")
    return v


def _golden(cost, low, high, count=80):
    """Minimum of a one-dimensional cost on a log scale between low and high,
    refused where it lands at either end."""
    a, b = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(count):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(math.exp(d))
    best = math.exp((a + b) / 2)
    span = math.log(high) - math.log(low)
    if (math.log(best) - math.log(low)) < EDGE * span or (math.log(high) - math.log(best)) < EDGE * span:
        raise MeasurementError(f"fit ends at its bound ({best:.4g} in {low:g} to {high:g})")
    return best


# ---------------------------------------------------------------- OTA
def slope_at_zero(v, i, span=0.02):
    """Slope of i(v) at v = 0 from a cubic through the points within +-span."""
    v = _check(v, i, name="slope")
    inside = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 5 or v[0] > -span or v[-1] < span:
        raise MeasurementError(f"slope: fewer than 5 points within +-{span:g} V of zero")
    return float(np.polyfit(v[inside], np.asarray(i)[inside], 3)[-2])


def law_current(v, gm0, a3, a5, imax):
    """i = imax * tanh(p(v) / imax), p(v) = gm0 v + a3 v^3 + a5 v^5."""
    v = np.asarray(v, dtype=float)
    return imax * np.tanh((gm0 * v + a3 * v**3 + a5 * v**5) / imax)


def fit_ota_law(v, i, span=0.6):
    """Large-signal law of an OTA from a sweep of its differential input over
    +-span with the output held. gm0 is the slope at zero and imax the mean
    plateau at the sweep's ends, which must have flattened out; p's odd terms
    are fitted in the atanh domain inside ATANH_SPAN of imax."""
    v = _check(v, i, name="OTA law")
    i = np.asarray(i, dtype=float)
    if v[0] > -span * (1 - 1e-6) or v[-1] < span * (1 - 1e-6):
        raise MeasurementError(f"OTA law: sweep runs {v[0]:g} to {v[-1]:g} V, +-{span:g} V needed")

    gm0 = slope_at_zero(v, i)
    if gm0 <= 0:
        raise MeasurementError(f"OTA law: slope at zero is {gm0:.4g} S, not positive (swapped inputs?)")

    # plateau
    low, high = -i[0], i[-1]
    if low <= 0 or high <= 0:
        raise MeasurementError("OTA law: the ends of the sweep do not have the sign of the slope")
    inner_low = -np.interp(-span + 0.1, v, i)
    inner_high = np.interp(span - 0.1, v, i)
    for end, inner in ((low, inner_low), (high, inner_high)):
        if abs(end - inner) > PLATEAU_FLAT * end:
            raise MeasurementError(f"OTA law: current still moves {100 * abs(end - inner) / end:.1f} % "
                                   "over the last 100 mV, no plateau")
    imax = 0.5 * (low + high)

    # odd terms in the atanh domain
    used = np.abs(i) < ATANH_SPAN * imax
    x = v[used]
    y = imax * np.arctanh(i[used] / imax) - gm0 * x
    (a3, a5), *_ = np.linalg.lstsq(np.column_stack([x**3, x**5]), y, rcond=None)

    grid = np.linspace(-span, span, 241)
    if np.any(gm0 + 3 * a3 * grid**2 + 5 * a5 * grid**4 <= 0):
        raise MeasurementError("OTA law: fitted p(v) is not monotonic over the sweep")

    error = law_current(v, gm0, a3, a5, imax) - i
    rms, peak = float(np.sqrt(np.mean(error**2))), float(np.max(np.abs(error)))
    if rms > LAW_RMS * imax or peak > LAW_PEAK * imax:
        raise MeasurementError(f"OTA law: residual {100 * rms / imax:.2f} % rms, {100 * peak / imax:.2f} % "
                               f"peak of imax, over the bounds of {100 * LAW_RMS:g} and {100 * LAW_PEAK:g} %")
    return {"gm0": gm0, "a3": float(a3), "a5": float(a5), "imax": imax,
            "law_rms_pct": 100 * rms / imax, "law_peak_pct": 100 * peak / imax}


def output_conductance(v, i, level):
    """g_out and the output level of zero current v0 from a sweep of the held
    output around `level`; i is the current into the holding source."""
    v = _check(v, i, name="output conductance")
    if v[0] > level or v[-1] < level:
        raise MeasurementError(f"output conductance: sweep does not cover {level:g} V")
    slope, current = np.polyfit(v - level, i, 1)
    gout = -float(slope)
    if gout <= 0:
        raise MeasurementError(f"output conductance: {gout:.4g} S is not positive")
    return gout, level + float(current) / gout


def compliance(x, scale):
    """1 - exp(-x/scale), carried on as a straight line below zero."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / scale), x / scale)


def fit_rails(v, i, imax, gout, v0, vdd):
    """Cut-off scales of the sink (vlo, above vss) and the source (vhi, below
    vdd) from a sweep of the held output from 0 V to vdd with the inputs
    balanced: i = imax / 2 * (high - low) - gout * (v - v0)."""
    v = _check(v, i, name="rails")
    i = np.asarray(i, dtype=float)
    if v[0] > 1e-6 or v[-1] < vdd * (1 - 1e-6):
        raise MeasurementError(f"rails: sweep runs {v[0]:g} to {v[-1]:g} V, 0 to {vdd:g} V needed")
    half = 0.5 * imax
    rest = i + gout * (v - v0)
    if rest[0] <= 0.5 * half or rest[-1] >= -0.5 * half:
        raise MeasurementError("rails: the output does not source at vss and sink at vdd")

    lower, upper = v < 0.5 * vdd, v >= 0.5 * vdd
    vlo = _golden(lambda scale: np.sum((half * (1 - compliance(v[lower], scale)) - rest[lower])**2),
                  *RAIL_RANGE)
    vhi = _golden(lambda scale: np.sum((-half * (1 - compliance(vdd - v[upper], scale)) - rest[upper])**2),
                  *RAIL_RANGE)

    model = half * (compliance(vdd - v, vhi) - compliance(v, vlo))
    peak = float(np.max(np.abs(model - rest)))
    if peak > RAIL_PEAK * half:
        raise MeasurementError(f"rails: residual {100 * peak / half:.1f} % of imax / 2, "
                               f"over the bound of {100 * RAIL_PEAK:g} %")
    return {"vlo": vlo, "vhi": vhi, "rail_peak_pct": 100 * peak / half}


def pole_from_phase(real, imag, frequency):
    """Pole frequency that gives the measured phase lag at `frequency`."""
    phase = math.degrees(math.atan2(imag, real))
    if not PHASE_RANGE[0] < phase < PHASE_RANGE[1]:
        raise MeasurementError(f"pole: phase {phase:.4g} deg at {frequency:g} Hz is not a lag "
                               f"between {PHASE_RANGE[0]:g} and {PHASE_RANGE[1]:g} deg")
    return frequency / math.tan(-math.radians(phase)), phase


def capacitance(imag, frequency, name="node"):
    """Capacitance from the imaginary part of an admittance."""
    value = imag / (2 * math.pi * frequency)
    if not value > 0:
        raise MeasurementError(f"{name}: admittance gives {value:.4g} F, not a capacitance")
    return value


# ---------------------------------------------------------------- peak hold
def fit_rectifier(curves, ut):
    """i0, n and m of i = i0 exp((va - m vc) / (n ut)) from forward sweeps of
    the gate-drain node va at several source levels vc; curves is a list of
    (vc, va, i). Points inside RECTIFIER_SPAN are fitted in ln(i)."""
    rows, target = [], []
    for level, va, current in curves:
        va = _check(va, current, name=f"rectifier at {level:g} V")
        current = np.asarray(current, dtype=float)
        used = (current > RECTIFIER_SPAN[0]) & (current < RECTIFIER_SPAN[1])
        if np.count_nonzero(used) < 5:
            raise MeasurementError(f"rectifier at {level:g} V: fewer than 5 points between "
                                   f"{RECTIFIER_SPAN[0]:g} and {RECTIFIER_SPAN[1]:g} A")
        for x, y in zip(va[used], current[used]):
            rows.append([1.0, x, level])
            target.append(math.log(y))
    if len({row[2] for row in rows}) < 2:
        raise MeasurementError("rectifier: at least two source levels are needed")

    (constant, gate, source), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    if gate <= 0 or source >= 0:
        raise MeasurementError("rectifier: current does not rise with the gate and fall with the source")
    n = 1 / (gate * ut)
    m = -source / gate
    rms = float(np.sqrt(np.mean((np.array(rows) @ [constant, gate, source] - np.array(target))**2)))
    if not (1 < n < 3 and 0.5 < m < 3):
        raise MeasurementError(f"rectifier: n = {n:.3g} or m = {m:.3g} is not physical")
    if rms > RECTIFIER_RMS:
        raise MeasurementError(f"rectifier: residual {rms:.3f} in ln(i), over {RECTIFIER_RMS:g}")
    return {"i0": math.exp(constant), "n": n, "m": m, "rectifier_rms": rms}


def rectifier_current(va, vc, i0, n, m, ut):
    va, vc = np.asarray(va, dtype=float), np.asarray(vc, dtype=float)
    return i0 * (np.exp((va - m * vc) / (n * ut)) - np.exp((1 - m) * va / (n * ut)))


def fit_leak(v, i):
    """il, vl and gl of i = il tanh(v / vl) + gl v from the total discharge
    of the hold node over its range, the rectifier's share taken out."""
    v = _check(v, i, name="leak")
    i = np.asarray(i, dtype=float)
    if np.any(i <= 0):
        raise MeasurementError("leak: discharge current is not positive over the range")

    def solve(scale):
        basis = np.column_stack([np.tanh(v / scale), v])
        (il, gl), *_ = np.linalg.lstsq(basis, i, rcond=None)
        return il, gl, basis @ [il, gl] - i

    vl = _golden(lambda scale: float(np.sum(solve(scale)[2]**2)), *LEAK_RANGE)
    il, gl, error = solve(vl)
    rms = float(np.sqrt(np.mean(error**2)))
    if il <= 0 or gl < 0:
        raise MeasurementError(f"leak: il = {il:.4g} A or gl = {gl:.4g} S is not physical")
    if rms > LEAK_RMS * il:
        raise MeasurementError(f"leak: residual {100 * rms / il:.2f} % of il, over {100 * LEAK_RMS:g} %")
    return {"il": float(il), "vl": vl, "gl": float(gl), "leak_rms_pct": 100 * rms / il}
