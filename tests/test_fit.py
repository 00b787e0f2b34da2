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
@pytest.mark.parametrize("gm0, a3, a5, imax", [
    (55e-9, -30e-9, 0.0, 8e-9),       # compressive
    (55e-9, 100e-9, 0.0, 15e-9),      # expansive
    (110e-9, 300e-9, 580e-9, 40e-9),  # as ota_div1 at tt
])
def test_law_recovered(gm0, a3, a5, imax):
    current = fit.law_current(SWEEP, gm0, a3, a5, imax)
    result = fit.fit_ota_law(SWEEP, current)
    assert close(result["gm0"], gm0)
    assert close(result["imax"], imax)
    assert np.sign(result["a3"]) == np.sign(a3)
    model = fit.law_current(SWEEP, result["gm0"], result["a3"], result["a5"], result["imax"])
    assert np.max(np.abs(model - current)) < 0.01 * imax


def test_law_tells_compressive_from_expansive():
    compressive = fit.fit_ota_law(SWEEP, fit.law_current(SWEEP, 55e-9, -30e-9, 0.0, 8e-9))
    expansive = fit.fit_ota_law(SWEEP, fit.law_current(SWEEP, 55e-9, 100e-9, 0.0, 15e-9))
    assert compressive["a3"] < 0 < expansive["a3"]


def test_law_refuses_swapped_sign():
    current = fit.law_current(SWEEP, 55e-9, 100e-9, 0.0, 15e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        fit.fit_ota_law(SWEEP, -current)


def test_law_refuses_short_sweep():
    inside = np.abs(SWEEP) <= 0.15
    current = fit.law_current(SWEEP, 55e-9, 100e-9, 0.0, 15e-9)
    with pytest.raises(MeasurementError, match="needed"):
        fit.fit_ota_law(SWEEP[inside], current[inside])


def test_law_refuses_missing_plateau():
    # a wide linear range never flattens within +-0.6 V
    current = fit.law_current(SWEEP, 55e-9, 0.0, 0.0, 200e-9)
    with pytest.raises(MeasurementError, match="no plateau"):
        fit.fit_ota_law(SWEEP, current)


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


def ota_files(folder):
    time = np.concatenate([np.linspace(0, 60e-3, 241), np.linspace(63e-3, 123e-3, 181)])
    vd = np.concatenate([SWEEP, np.zeros(181)])
    vout = np.concatenate([np.full(241, 0.28), np.linspace(0, 1.8, 181)])
    columns = {"time": time, "vd": vd, "vout": vout}
    gout = {"vout": np.linspace(0.27, 0.29, 5)}
    for divider in DIVIDERS:
        imax, gm0 = 40e-9 / divider, 110e-9 / divider
        law = fit.law_current(SWEEP, gm0, 300e-9 / divider, 580e-9 / divider, imax)
        rail = rail_curve(vout[241:], imax, 0.028, 0.024, 0.1e-9, 0.8, 1.8)
        columns[f"i_div{divider}"] = np.concatenate([law, rail])
        gout[f"i_div{divider}"] = -0.1e-9 * (gout["vout"] - 0.8)
    wrdata(folder / "ota_sweeps.txt", columns)
    wrdata(folder / "ota_gout.txt", gout)
    lag = -math.atan(1e3 / 174e3)
    inp = {"frequency": [1e3]}
    for divider in DIVIDERS:
        gm = 110e-9 / divider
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
        assert close(ota["gm0"], 110e-9 / divider) and close(ota["imax"], 40e-9 / divider)
        assert close(ota["fp"], 174e3) and close(ota["cin"], 155e-15) and close(ota["cout"], 20e-15)
        assert close(ota["gout"], 0.1e-9) and close(ota["vlo"], 0.028)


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
    assert close(channel.plain["env"], 21e-15, 1e-9)
    kinds = sorted(cell for cell, _ in channel.blocks)
    assert kinds == ["ota_div1", "ota_div2", "ota_div2", "ota_div4", "ota_div4", "peak_hold"]


def test_census_refuses_unknown_device(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt duiband a vss\nr1 a vss 1k\n.ends duiband\n")
    with pytest.raises(MeasurementError, match="not a capacitor"):
        census(tmp_path)
