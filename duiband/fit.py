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
LAW_PEAK = 0.04             # of imax
PLATEAU_FLAT = 0.05         # change of |i| over the last 100 mV of the sweep
ATANH_SPAN = 0.9            # share of imax inside which p is fitted
SLOPE_MATCH = 0.02          # between the inp and inn sweeps
LEG_FLOOR = 0.01            # squeeze under which the leg factor is left out
LEG_CURRENT = 0.2           # of imax, least current whose ratio is fitted
LEG_RMS = 0.005             # of the leg factor
LEG_WIDTH = (2e-3, 0.3)     # V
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


def law_current(v, gm0, b, c, imax):
    """i = imax * tanh(p(v) / imax), p(v) = gm0 (v + (c^2 - 2 b) v^3 / 3 + b^2 v^5 / 5),
    whose slope gm0 ((1 - b v^2)^2 + (c v)^2) is never negative."""
    v = np.asarray(v, dtype=float)
    return imax * np.tanh(gm0 * (v + (c * c - 2 * b) * v**3 / 3 + b * b * v**5 / 5) / imax)


def leg(x, depth, knee, width):
    """Share of the tail current that a pair leg keeps with its gate at x."""
    return 1 - 0.5 * depth * (1 + np.tanh((np.asarray(x, dtype=float) - knee) / width))


def leg_factor(vp, vn, ota):
    """Product of the two gates' leg factors, 1 with both gates at vcm."""
    factor = 1.0
    for gate, level in (("p", vp), ("n", vn)):
        shape = (ota[f"depth_{gate}"], ota[f"knee_{gate}"], ota[f"width_{gate}"])
        factor = factor * leg(level, *shape) / leg(ota["vcm"], *shape)
    return factor


def ota_current(vp, vn, ota):
    """Output current of the OTA law with the gates at vp and vn (against
    vss) and the output away from both rails."""
    vp, vn = np.asarray(vp, dtype=float), np.asarray(vn, dtype=float)
    return leg_factor(vp, vn, ota) * law_current(vp - vn, ota["gm0"], ota["b"], ota["c"], ota["imax"])


def output_current(vp, vn, vout, ota, vdd):
    """Current that the OTA law drives into its output, as ota.va builds it:
    source and sink about one standing current, each cut off at its rail,
    less the output conductance."""
    vp, vn = np.asarray(vp, dtype=float), np.asarray(vn, dtype=float)
    k = leg_factor(vp, vn, ota)
    standing = k * ota["imax"]
    i = k * law_current(vp - vn, ota["gm0"], ota["b"], ota["c"], ota["imax"])
    source = 0.5 * (standing + i) * compliance(vdd - vout, ota["vhi"])
    sink = 0.5 * (standing - i) * compliance(vout, ota["vlo"])
    return source - sink - ota["gout"] * (vout - ota["v0"])


def odd_terms(v, y):
    """b and c of p's odd terms from y = p(v) / gm0 - v = A v^3 / 3 + B v^5 / 5,
    with A = c^2 - 2 b and B = b^2. The least-squares (A, B) is taken where
    the law can reach it, that is B >= 0 and A >= -2 sqrt(B); otherwise the
    best law on the edge of that region, b = 0 or c = 0."""
    basis = np.column_stack([v**3 / 3, v**5 / 5])
    (a, b_squared), *_ = np.linalg.lstsq(basis, y, rcond=None)
    if b_squared >= 0 and a + 2 * math.sqrt(b_squared) >= 0:
        b = math.sqrt(b_squared)
        return b, math.sqrt(max(a + 2 * b, 0.0))

    def cost(b, c):
        return float(np.sum((basis @ [c * c - 2 * b, b * b] - y)**2))

    # b = 0: one cubic term, A >= 0
    cubic = max(float(np.dot(basis[:, 0], y) / np.dot(basis[:, 0], basis[:, 0])), 0.0)
    candidates = [(0.0, math.sqrt(cubic))]

    # c = 0: cost is a quartic in b, least at a real root of its cubic slope
    u, w = basis[:, 0], basis[:, 1]
    slope = [np.dot(w, w), -3 * np.dot(u, w), 2 * np.dot(u, u) - np.dot(w, y), np.dot(u, y)]
    candidates += [(float(root.real), 0.0) for root in np.roots(slope)
                   if abs(root.imag) < 1e-9 * (1 + abs(root.real)) and root.real >= 0]
    return min(candidates, key=lambda pair: cost(*pair))


def _least_squares(residual, start, low, high, steps=200):
    """Levenberg-Marquardt on a residual vector, each parameter held inside
    its range; refused where it ends within EDGE of an end of a range."""
    x = np.array(start, dtype=float)
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    x = np.clip(x, low, high)
    r = residual(x)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(abs(x[k]), high[k] - low[k])
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.clip(x + delta, low, high)
            r_trial = residual(trial)
            if np.sum(r_trial**2) < np.sum(r**2):
                moved = np.max(np.abs(trial - x) / (high - low))
                x, r, damping = trial, r_trial, max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                moved = 0.0
                break
        if moved < 1e-10:
            break
    span = high - low
    if np.any(x - low < EDGE * span) or np.any(high - x < EDGE * span):
        raise MeasurementError("fit ends at its bound (" + ", ".join(
            f"{value:.4g} in {a:g} to {b:g}" for value, a, b in zip(x, low, high)) + ")")
    return x, r


def fit_legs(v, ratio_p, ratio_n, vcm, span):
    """depth, knee and width of each gate's leg factor. ratio_p is the
    current with inp at vcm + v over the current at the same v_d with inn at
    vcm - v, ratio_p = leg_p(vcm + v) leg_n(vcm) / (leg_p(vcm) leg_n(vcm - v)),
    and ratio_n the same with the inputs swapped. A gate whose squeeze is
    under LEG_FLOOR keeps a factor of 1."""
    v = np.asarray(v, dtype=float)
    ratios = {"p": np.asarray(ratio_p, dtype=float), "n": np.asarray(ratio_n, dtype=float)}
    legs, start, low, high, fitted = {}, [], [], [], []
    for gate, ratio in ratios.items():
        squeeze = float(1 - np.min(ratio))
        legs[f"squeeze_{gate}_pct"] = 100 * squeeze
        legs.update({f"depth_{gate}": 0.0, f"knee_{gate}": vcm + span, f"width_{gate}": 0.05})
        if squeeze < LEG_FLOOR:
            continue

        # start from the measured depth, the level of half of it and the slope there
        half = int(np.argmax(ratio < 1 - 0.5 * squeeze))
        slope = np.gradient(ratio, v)[half]
        start += [min(1.2 * squeeze, 0.9), vcm + v[half],
                  float(np.clip(squeeze / (2 * max(-slope, 1e-9)), 0.01, 0.2))]
        low += [0.0, vcm, LEG_WIDTH[0]]
        high += [1.0, vcm + span, LEG_WIDTH[1]]
        fitted.append(gate)

    def shares(x):
        shape = dict(legs)
        for index, gate in enumerate(fitted):
            shape.update({f"depth_{gate}": x[3 * index], f"knee_{gate}": x[3 * index + 1],
                          f"width_{gate}": x[3 * index + 2]})
        return shape

    def residual(x):
        shape = dict(shares(x), vcm=vcm)
        return np.concatenate([leg_factor(vcm + v, vcm, shape) / leg_factor(vcm, vcm - v, shape) - ratios["p"],
                               leg_factor(vcm, vcm + v, shape) / leg_factor(vcm - v, vcm, shape) - ratios["n"]])

    if not fitted:
        return dict(legs, leg_rms_pct=0.0, fitted=fitted)

    # A gate left out is judged by the residual of the whole law alone.
    x, error = _least_squares(residual, start, low, high)
    legs.update(shares(x))
    error = np.concatenate([part for gate, part in zip("pn", np.split(error, 2)) if gate in fitted])
    rms = float(np.sqrt(np.mean(error**2)))
    if rms > LEG_RMS:
        raise MeasurementError(f"legs: residual {100 * rms:.2f} % of the factor, over {100 * LEG_RMS:g} %")
    return dict(legs, leg_rms_pct=100 * rms, fitted=fitted)


def _plateau(v, i, span, sign, name):
    """|i| at the end of a sweep, which must have flattened out."""
    end = sign * span
    value = sign * float(np.interp(end, v, i))
    inner = sign * float(np.interp(end - sign * 0.1, v, i))
    if value <= 0:
        raise MeasurementError(f"OTA law: {name} does not end with the sign of the slope")
    if abs(value - inner) > PLATEAU_FLAT * value:
        raise MeasurementError(f"OTA law: {name} still moves {100 * abs(value - inner) / value:.1f} % "
                               "over the last 100 mV, no plateau")
    return value


def fit_ota_law(inp_sweep, inn_sweep, vcm, span=0.6):
    """Large-signal law of an OTA from two sweeps of v_d over +-span with the
    output held: inp driven with inn at vcm, and inn driven with inp at vcm,
    each given as (v_d, i). gm0 is the mean slope at zero. The halves where
    the driven gate goes down carry the law itself: imax is their mean
    plateau and p's odd terms are fitted in the atanh domain inside
    ATANH_SPAN of imax. The halves where it goes up carry the leg factor."""
    sweeps = []
    for name, (v, i) in (("inp sweep", inp_sweep), ("inn sweep", inn_sweep)):
        v = _check(v, i, name=f"OTA law, {name}")
        if v[0] > -span * (1 - 1e-6) or v[-1] < span * (1 - 1e-6):
            raise MeasurementError(f"OTA law: {name} runs {v[0]:g} to {v[-1]:g} V, +-{span:g} V needed")
        sweeps.append((v, np.asarray(i, dtype=float)))
    (vp, ip), (vn, i_n) = sweeps

    slopes = [slope_at_zero(v, i) for v, i in sweeps]
    if min(slopes) <= 0:
        raise MeasurementError(f"OTA law: slope at zero is {min(slopes):.4g} S, not positive (swapped inputs?)")
    if abs(slopes[0] - slopes[1]) > SLOPE_MATCH * max(slopes):
        raise MeasurementError(f"OTA law: slopes at zero of {slopes[0]:.4g} and {slopes[1]:.4g} S "
                               "differ, so the sweeps are not of one pair")
    gm0 = 0.5 * (slopes[0] + slopes[1])

    # law from the halves with the driven gate low
    low = _plateau(vp, ip, span, -1, "inp sweep")
    high = _plateau(vn, i_n, span, 1, "inn sweep")
    imax = 0.5 * (low + high)
    grid = np.linspace(-span, span, 241)
    law = np.where(grid < 0, np.interp(grid, vp, ip), np.interp(grid, vn, i_n))
    used = np.abs(law) < ATANH_SPAN * imax
    x = grid[used]
    b, c = odd_terms(x, imax * np.arctanh(law[used] / imax) / gm0 - x)

    # leg factors from the halves with the driven gate high, where the
    # current is large enough for its ratio to mean something
    v = grid[(grid > 0) & (law_current(grid, gm0, b, c, imax) > LEG_CURRENT * imax)]
    if len(v) < 10:
        raise MeasurementError("OTA law: too few points with the driven gate high to fit the legs")
    ratio_p = np.interp(v, vp, ip) / np.interp(v, vn, i_n)
    ratio_n = np.interp(-v, vn, i_n) / np.interp(-v, vp, ip)
    legs = fit_legs(v, ratio_p, ratio_n, vcm, span)

    ota = dict(legs, gm0=gm0, b=b, c=c, imax=imax, vcm=vcm, a3=gm0 * (c * c - 2 * b) / 3, a5=gm0 * b * b / 5,
               slope_inp=slopes[0], slope_inn=slopes[1], plateau_inp=low, plateau_inn=high)

    # whole law against both whole sweeps
    error = np.concatenate([ota_current(vcm + vp, vcm, ota) - ip, ota_current(vcm, vcm - vn, ota) - i_n])
    rms, peak = float(np.sqrt(np.mean(error**2))), float(np.max(np.abs(error)))
    if rms > LAW_RMS * imax or peak > LAW_PEAK * imax:
        raise MeasurementError(f"OTA law: residual {100 * rms / imax:.2f} % rms, {100 * peak / imax:.2f} % "
                               f"peak of imax, over the bounds of {100 * LAW_RMS:g} and {100 * LAW_PEAK:g} %")
    ota.update(law_rms_pct=100 * rms / imax, law_peak_pct=100 * peak / imax)
    return ota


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
