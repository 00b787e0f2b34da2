# ------------------------------------------------------------------------------
# test_fit.py
# Model fits on synthetic block curves with known answers
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from duiband import MeasurementError, fit
from duiband.model_bench import DIVIDERS, hold_parameters, ota_parameters
from duiband.netlist import census

ROOT = Path(__file__).resolve().parent.parent
UT = 1.380649e-23 / 1.602176634e-19 * 300.15
SWEEP = np.linspace(-0.6, 0.6, 241)


def close(value, target, share=0.01):
    return abs(value - target) <= share * abs(target)


# ---------------------------------------------------------------- OTA law
VCM = 0.28
FLAT = {"depth_p": 0.0, "knee_p": 0.88, "width_p": 0.05, "depth_n": 0.0, "knee_n": 0.88, "width_n": 0.05}
SQUEEZED = {"depth_p": 0.113, "knee_p": 0.603, "width_p": 0.081,
            "depth_n": 0.113, "knee_n": 0.603, "width_n": 0.081}


def law(gm0, b, c, imax, **legs):
    return {"gm0": gm0, "b": b, "c": c, "imax": imax, "vcm": VCM, **FLAT, **legs}


# as ota_div1 at sf, 1.62 V, 0 C, where the plateaus are 36.3 and 32.2 nA
SF_DIV1 = law(109.6e-9, 5.82, 4.67, 36.33e-9, **SQUEEZED)


def sweeps(ota, span=0.6, count=241):
    v = np.linspace(-span, span, count)
    return (v, fit.ota_current(VCM + v, VCM, ota)), (v, fit.ota_current(VCM, VCM - v, ota))


def law_error(result, ota):
    """Largest difference of the fitted law from the true one over both
    sweeps, as a share of imax."""
    return max(float(np.max(np.abs(fitted[1] - true[1]))) / ota["imax"]
               for fitted, true in zip(sweeps(result), sweeps(ota)))


@pytest.mark.parametrize("ota", [
    law(55e-9, 3.0, 1.0, 5e-9),            # compressive
    law(55e-9, 0.0, 4.0, 15e-9),           # expansive, cubic alone
    law(110e-9, 5.06, 4.30, 40e-9),        # as ota_div1 at tt
])
def test_law_recovered(ota):
    result = fit.fit_ota_law(*sweeps(ota), VCM)
    assert close(result["gm0"], ota["gm0"])
    assert close(result["imax"], ota["imax"])
    assert result["fitted"] == [] and result["depth_p"] == result["depth_n"] == 0
    assert law_error(result, ota) < 0.005


def test_law_tells_compressive_from_expansive():
    compressive = fit.fit_ota_law(*sweeps(law(55e-9, 3.0, 1.0, 5e-9)), VCM)
    expansive = fit.fit_ota_law(*sweeps(law(55e-9, 0.0, 4.0, 15e-9)), VCM)
    assert compressive["a3"] < 0 < expansive["a3"]


def test_law_never_folds():
    # p's slope is a sum of squares, so no b and c can make it fold
    generator = np.random.default_rng(7)
    v = np.linspace(-2, 2, 2001)
    for b, c in generator.uniform(-20, 20, size=(200, 2)):
        assert np.all(np.diff(fit.law_current(v, 55e-9, b, c, 1.0)) >= 0)


def test_odd_terms_at_the_edge_of_the_law():
    # a cubic term alone and compressive, which p cannot fit without a fold:
    # the fit takes the best law that does not fold
    v = np.linspace(-0.4, 0.4, 81)
    y = -4.0 * v**3 / 3
    b, c = fit.odd_terms(v, y)
    assert c == 0.0 and b > 0

    def cost(b, c):
        return np.sum(((c * c - 2 * b) * v**3 / 3 + b * b * v**5 / 5 - y)**2)

    assert cost(b, c) < cost(0.0, 0.0)
    assert all(cost(b, c) <= cost(b * scale, 0.0) for scale in (0.9, 0.99, 1.01, 1.1))
    inside = fit.odd_terms(v, (4.3**2 - 2 * 5.06) * v**3 / 3 + 5.06**2 * v**5 / 5)
    assert close(inside[0], 5.06, 1e-6) and close(inside[1], 4.30, 1e-6)


def test_law_unequal_plateaus():
    inp, inn = sweeps(SF_DIV1)
    assert close(-inp[1][0], 36.3e-9, 0.005) and close(inp[1][-1], 32.2e-9, 0.005)
    result = fit.fit_ota_law(inp, inn, VCM)
    assert sorted(result["fitted"]) == ["n", "p"]
    for gate in "pn":
        assert close(result[f"depth_{gate}"], 0.113, 0.02)
        assert close(result[f"knee_{gate}"], 0.603, 0.01)
        assert close(result[f"width_{gate}"], 0.081, 0.05)
    assert close(result["imax"], 36.33e-9) and close(result["gm0"], 109.6e-9)
    assert law_error(result, SF_DIV1) < 0.005


@pytest.mark.parametrize("squeezed, flat", [("n", "p"), ("p", "n")])
def test_law_compression_on_one_input_only(squeezed, flat):
    ota = dict(SF_DIV1, **{f"depth_{flat}": 0.0})
    result = fit.fit_ota_law(*sweeps(ota), VCM)
    assert result["fitted"] == [squeezed] and result[f"depth_{flat}"] == 0
    assert close(result[f"depth_{squeezed}"], 0.113, 0.02)

    # The squeeze follows the driven gate, not the sign of v_d: driven up,
    # the input loses about 11 %, driven down it keeps its plateau.
    def driven(level):
        return (VCM + level, VCM) if squeezed == "p" else (VCM, VCM + level)

    up, down = (abs(float(fit.ota_current(*driven(level), result))) for level in (0.55, -0.55))
    assert close(up / down, 1 - 0.113, 0.01)
    other = (VCM, VCM + 0.55) if squeezed == "p" else (VCM + 0.55, VCM)
    assert close(abs(float(fit.ota_current(*other, result))), down, 0.005)


@pytest.mark.parametrize("depth, fitted", [(0.0095, []), (0.02, ["n", "p"])])
def test_law_squeeze_near_the_floor(depth, fitted):
    # under the floor the factor is left out and the law alone holds the residual
    ota = dict(SF_DIV1, depth_p=depth, depth_n=depth)
    result = fit.fit_ota_law(*sweeps(ota), VCM)
    assert sorted(result["fitted"]) == fitted
    assert result["squeeze_p_pct"] < 100 * fit.LEG_FLOOR if not fitted else close(result["depth_p"], depth, 0.05)
    assert law_error(result, ota) < 0.01


def test_law_refuses_swapped_inputs():
    # the inp sweep given for the inn sweep puts the squeeze on the halves
    # with the driven gate low, which the law cannot make
    inp, inn = sweeps(SF_DIV1)
    with pytest.raises(MeasurementError, match="residual"):
        fit.fit_ota_law(inn, inp, VCM)


def test_law_refuses_swapped_sign():
    inp, inn = sweeps(law(55e-9, 0.0, 4.0, 15e-9))
    with pytest.raises(MeasurementError, match="not positive"):
        fit.fit_ota_law((inp[0], -inp[1]), (inn[0], -inn[1]), VCM)


def test_law_refuses_short_sweep():
    inp, inn = sweeps(law(55e-9, 0.0, 4.0, 15e-9))
    inside = np.abs(inp[0]) <= 0.15
    with pytest.raises(MeasurementError, match="needed"):
        fit.fit_ota_law(inp, (inn[0][inside], inn[1][inside]), VCM)


def test_law_refuses_missing_plateau():
    # a wide linear range never flattens within +-0.6 V
    with pytest.raises(MeasurementError, match="no plateau"):
        fit.fit_ota_law(*sweeps(law(55e-9, 0.0, 0.0, 200e-9)), VCM)


def test_law_refuses_legs_at_bound():
    # a squeeze still growing at the end of the sweep puts its knee past it
    ota = dict(SF_DIV1, depth_p=0.3, knee_p=0.95, width_p=0.1, depth_n=0.0)
    with pytest.raises(MeasurementError, match="bound"):
        fit.fit_ota_law(*sweeps(ota), VCM)


def test_law_refuses_unequal_slopes():
    inp, inn = sweeps(law(110e-9, 5.06, 4.30, 40e-9))
    with pytest.raises(MeasurementError, match="not of one pair"):
        fit.fit_ota_law(inp, (inn[0], 0.9 * inn[1]), VCM)


# ---------------------------------------------------------------- output halves
RAILS = {"gout": 0.2e-9, "v0": 0.63, "vlo": 0.027, "vhi": 0.023}


@pytest.mark.parametrize("vout", [0.0, 1.62])
def test_output_continuous_at_each_rail(vout):
    # The peak OTA at the crest of a tone: both gates 0.3 V up, v_d through
    # zero, the output at a rail, so one half is cut off. With the plateaus
    # of SF_DIV1 a half that took imax from the sign of v_d would step by
    # 0.5 x (36.3 - 32.2) nA here.
    ota = dict(SF_DIV1, **RAILS)
    vd = np.linspace(-2e-3, 2e-3, 401)
    current = fit.output_current(VCM + 0.3 + vd / 2, VCM + 0.3 - vd / 2, vout, ota, 1.62)
    assert np.max(np.abs(np.diff(current))) < 1e-3 * 0.5 * 4.1e-9

    # the cut-off half carries nothing and the other one half the standing current
    k = fit.leg_factor(VCM + 0.3, VCM + 0.3, ota)
    assert 0.9 < k < 0.93
    half = 0.5 * k * ota["imax"]
    expected = (half * fit.compliance(1.62 - vout, ota["vhi"]) - half * fit.compliance(vout, ota["vlo"])
                - ota["gout"] * (vout - ota["v0"]))
    assert close(float(current[200]), float(expected), 1e-9)


def test_output_halves_balance_away_from_rails():
    ota = dict(SF_DIV1, **RAILS)
    vd = np.linspace(-0.6, 0.6, 241)
    current = fit.output_current(VCM + vd, VCM, 0.8, ota, 1.62) + ota["gout"] * (0.8 - ota["v0"])
    law_part = fit.ota_current(VCM + vd, VCM, ota)
    share = (fit.compliance(1.62 - 0.8, ota["vhi"]) + fit.compliance(0.8, ota["vlo"])) / 2
    assert np.max(np.abs(current - law_part * share)) < 1e-3 * ota["imax"]


def test_slope_at_zero_factor_of_two():
    current = 55e-9 * SWEEP + 1e-10
    assert close(fit.slope_at_zero(SWEEP, current), 55e-9, 1e-6)
    assert not close(fit.slope_at_zero(SWEEP, 2 * current), 55e-9)


# ---------------------------------------------------------------- output and rails
def rail_curve(vout, imax, vlo, vhi, gout, v0, vdd):
    return (0.5 * imax * (fit.compliance(vdd - vout, vhi) - fit.compliance(vout, vlo))
            - gout * (vout - v0))


def test_rails_recovered():
    vout = np.linspace(0, 1.8, 181)
    current = rail_curve(vout, 20e-9, 0.028, 0.024, 0.14e-9, 0.79, 1.8)
    result = fit.fit_rails(vout, current, 20e-9, 0.14e-9, 0.79, 1.8)
    assert close(result["vlo"], 0.028)
    assert close(result["vhi"], 0.024)


def test_rails_refuse_swapped_sign():
    vout = np.linspace(0, 1.8, 181)
    current = rail_curve(vout, 20e-9, 0.028, 0.024, 0.14e-9, 0.79, 1.8)
    with pytest.raises(MeasurementError, match="source at vss"):
        fit.fit_rails(vout, -current, 20e-9, 0.14e-9, 0.79, 1.8)


def test_rails_refuse_fit_at_bound():
    vout = np.linspace(0, 1.8, 181)
    current = rail_curve(vout, 20e-9, 0.6, 0.024, 0.0, 0.79, 1.8)
    with pytest.raises(MeasurementError, match="bound"):
        fit.fit_rails(vout, current, 20e-9, 1e-15, 0.79, 1.8)


def test_output_conductance():
    vout = np.linspace(0.27, 0.29, 5)
    gout, v0 = fit.output_conductance(vout, -0.15e-9 * (vout - 0.8), 0.28)
    assert close(gout, 0.15e-9, 1e-6) and close(v0, 0.8, 1e-6)
    with pytest.raises(MeasurementError):
        fit.output_conductance(vout, 0.15e-9 * (vout - 0.8), 0.28)


def test_pole_from_phase():
    lag = -math.atan(1e3 / 174e3)
    fp, phase = fit.pole_from_phase(math.cos(lag), math.sin(lag), 1e3)
    assert close(fp, 174e3, 1e-9) and phase < 0
    with pytest.raises(MeasurementError, match="not a lag"):
        fit.pole_from_phase(math.cos(lag), -math.sin(lag), 1e3)


def test_capacitance_sign():
    assert close(fit.capacitance(2 * math.pi * 1e3 * 155e-15, 1e3), 155e-15, 1e-9)
    with pytest.raises(MeasurementError):
        fit.capacitance(-1e-10, 1e3)


# ---------------------------------------------------------------- peak hold
def rectifier_curves(i0, n, m):
    curves = []
    for level in (0.25, 0.35, 0.45, 0.55):
        va = np.linspace(0, level + 0.65, 200)
        curves.append((level, va, fit.rectifier_current(va, level, i0, n, m, UT)))
    return curves


def test_rectifier_recovered():
    result = fit.fit_rectifier(rectifier_curves(1.8e-15, 1.30, 1.16), UT)
    assert close(result["i0"], 1.8e-15) and close(result["n"], 1.30) and close(result["m"], 1.16)


def test_rectifier_refuses_one_level_and_swapped_sign():
    curves = rectifier_curves(1.8e-15, 1.30, 1.16)
    with pytest.raises(MeasurementError, match="two source levels"):
        fit.fit_rectifier(curves[:1], UT)
    with pytest.raises(MeasurementError):
        fit.fit_rectifier([(level, va, -i) for level, va, i in curves], UT)


def test_leak_recovered():
    env = np.linspace(0.005, 0.75, 150)
    result = fit.fit_leak(env, 51.4e-12 * np.tanh(env / 0.041) + 3e-12 * env)
    assert close(result["il"], 51.4e-12) and close(result["vl"], 0.041) and close(result["gl"], 3e-12)
    with pytest.raises(MeasurementError, match="not positive"):
        fit.fit_leak(env, -51.4e-12 * np.tanh(env / 0.041))


# ---------------------------------------------------------------- block files
def wrdata(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ota_files(folder, ota=SF_DIV1):
    time = np.concatenate([np.linspace(0, 60e-3, 241), np.linspace(63e-3, 123e-3, 181),
                           np.linspace(126e-3, 186e-3, 241)])
    vd = np.concatenate([SWEEP, np.zeros(181), SWEEP])
    vn = np.concatenate([np.zeros(241), np.zeros(181), -SWEEP])
    vout = np.concatenate([np.full(241, 0.28), np.linspace(0, 1.8, 181), np.full(241, 0.28)])
    columns = {"time": time, "vd": vd, "vn": vn, "vout": vout}
    gout = {"vout": np.linspace(0.27, 0.29, 5)}
    for divider in DIVIDERS:
        scaled = dict(ota, gm0=ota["gm0"] / divider, imax=ota["imax"] / divider)
        (_, inp), (_, inn) = sweeps(scaled)
        rail = rail_curve(vout[241:422], scaled["imax"], 0.028, 0.024, 0.1e-9, 0.8, 1.8)
        columns[f"i_div{divider}"] = np.concatenate([inp, rail, inn])
        gout[f"i_div{divider}"] = -0.1e-9 * (gout["vout"] - 0.8)
    wrdata(folder / "ota_sweeps.txt", columns)
    wrdata(folder / "ota_gout.txt", gout)
    lag = -math.atan(1e3 / 174e3)
    inp = {"frequency": [1e3]}
    for divider in DIVIDERS:
        gm = ota["gm0"] / divider
        inp[f"gm_re_div{divider}"] = [gm * math.cos(lag)]
        inp[f"gm_im_div{divider}"] = [gm * math.sin(lag)]
        inp[f"yinp_im_div{divider}"] = [2 * math.pi * 1e3 * 155e-15]
    wrdata(folder / "ota_ac_inp.txt", inp)
    wrdata(folder / "ota_ac_inn.txt", {"frequency": [1e3], **{f"yinn_im_div{d}": [2 * math.pi * 1e3 * 155e-15]
                                                              for d in DIVIDERS}})
    wrdata(folder / "ota_ac_out.txt", {"frequency": [1e3], **{f"yout_im_div{d}": [-2 * math.pi * 1e3 * 20e-15]
                                                              for d in DIVIDERS}})


def test_ota_files_recovered(tmp_path):
    ota_files(tmp_path)
    otas = ota_parameters(tmp_path, 1.8)
    for divider in DIVIDERS:
        ota = otas[f"ota_div{divider}"]
        assert close(ota["gm0"], SF_DIV1["gm0"] / divider) and close(ota["imax"], SF_DIV1["imax"] / divider)
        assert close(ota["depth_p"], 0.113, 0.02) and close(ota["knee_n"], 0.603)
        assert close(ota["fp"], 174e3) and close(ota["cin"], 155e-15) and close(ota["cout"], 20e-15)
        assert close(ota["gout"], 0.1e-9) and close(ota["vlo"], 0.028)


def test_ota_files_inn_left_at_vcm(tmp_path):
    # an inn ramp that never ran leaves inn at vcm while vd still sweeps
    ota_files(tmp_path)
    path = tmp_path / "ota_sweeps.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for row in rows[422:]:
        row[header.index("vn")] = f"{0.0: .8e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="leaves vcm"):
        ota_parameters(tmp_path, 1.8)


def test_ota_files_truncated(tmp_path):
    ota_files(tmp_path)
    path = tmp_path / "ota_sweeps.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        ota_parameters(tmp_path, 1.8)


def test_ota_files_garbled(tmp_path):
    ota_files(tmp_path)
    path = tmp_path / "ota_ac_out.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        ota_parameters(tmp_path, 1.8)


def test_hold_files_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        hold_parameters(tmp_path, 27.0)


# ---------------------------------------------------------------- netlist census
def test_census_counts_each_capacitor_size():
    channel = census(ROOT / "spice")
    assert channel.mim[("bp", 24.54, 24.54)] == 7
    assert channel.mim[("lp", 24.54, 24.54)] == 7
    assert channel.mim[("lp", 14.02, 14.02)] == 1
    assert close(channel.plain["env"], 3.5e-15, 1e-9)
    assert close(channel.plain["xpeak.rect"], 3.5e-15, 1e-9)
    kinds = sorted(cell for cell, _ in channel.blocks)
    assert kinds == ["ota_div1", "ota_div2", "ota_div2", "ota_div4", "ota_div4", "peak_hold"]


def test_census_refuses_unknown_device(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt duiband a vss\nr1 a vss 1k\n.ends duiband\n")
    with pytest.raises(MeasurementError, match="not a capacitor"):
        census(tmp_path)
