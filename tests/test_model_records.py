# ------------------------------------------------------------------------------
# test_model_records.py
# Envelope figures and comparison of the model records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from duiband import MeasurementError
from sweeps import model_records

IDLE = 0.278
VCM = 0.28


# ---------------------------------------------------------------- synthetic tone
def write_tone(folder, name, rise=0.1, tau=1e-3, ripple=4e-3, release=6e-3, swing=0.2,
               stop=61e-3):
    """1 kHz tone from 1 to 21 ms: env charges with `tau`, droops by `ripple`
    in every period and decays with `release` after the tone."""
    time = np.arange(0.0, stop + 1e-9, 10e-6)
    during = (time > 1e-3) & (time < 21e-3)
    after = time >= 21e-3
    phase = ((time - 1e-3) * 1e3) % 1.0
    env = np.full_like(time, IDLE)
    env[during] += rise * (1 - np.exp(-(time[during] - 1e-3) / tau)) - ripple * phase[during]
    env[after] += rise * np.exp(-(time[after] - 21e-3) / release)
    bp = VCM + swing * np.sin(2 * np.pi * 1e3 * (time - 1e-3)) * during
    lines = ["time v(env) v(bp)"] + [f"{t:.8e} {e:.8e} {b:.8e}" for t, e, b in zip(time, env, bp)]
    (folder / f"burst_{name}.txt").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- tone figures
def test_tone_known(tmp_path):
    write_tone(tmp_path, "1k")
    figures = model_records.tone_figures(tmp_path, "1k", 1e3, 40e-3)
    assert figures["rise_mv"] == pytest.approx(100, abs=0.5)
    assert figures["ripple_mv"] == pytest.approx(4, abs=0.1)
    assert 2.3 < figures["attack_ms"] < 3.4
    assert figures["release_ms"] == pytest.approx(6 * np.log(100 / 5), rel=0.01)
    assert figures["bp_low_v"] == pytest.approx(VCM - 0.2, abs=1e-4)
    assert figures["bp_high_v"] == pytest.approx(VCM + 0.2, abs=1e-4)


def test_ripple_over_band_leaves_attack_undecided(tmp_path):
    write_tone(tmp_path, "25mv", rise=0.025, ripple=4e-3)
    figures = model_records.tone_figures(tmp_path, "25mv", 1e3, 40e-3)
    assert figures["attack_ms"] is None
    assert figures["release_ms"] == pytest.approx(6 * np.log(25 / 5), rel=0.01)


def test_truncated_tone_fails(tmp_path):
    write_tone(tmp_path, "1k", stop=15e-3)
    with pytest.raises(MeasurementError):
        model_records.tone_figures(tmp_path, "1k", 1e3, 40e-3)


def test_unsettled_release_fails(tmp_path):
    write_tone(tmp_path, "1k", release=30e-3)
    with pytest.raises(MeasurementError):
        model_records.tone_figures(tmp_path, "1k", 1e3, 40e-3)


# ---------------------------------------------------------------- band edges
def test_band_edges_of_a_bandpass():
    # Q = 2 at 1 kHz falls 10 dB at exactly 500 Hz and 2 kHz
    frequency = model_records.FREQUENCIES
    ratio = frequency / 1e3
    rise = 1 / np.sqrt(1 + 4 * (ratio - 1 / ratio) ** 2)
    below, above = model_records.band_edges(frequency, rise, 1.0)
    assert below == pytest.approx(500, rel=0.02)
    assert above == pytest.approx(2000, rel=0.02)


def test_band_edge_outside_the_sweep():
    frequency = model_records.FREQUENCIES
    rise = np.linspace(0.1, 1.0, len(frequency))
    below, above = model_records.band_edges(frequency, rise, 1.0)
    assert above is None
    assert below == pytest.approx(frequency[int(np.argmin(np.abs(rise - 10 ** -0.5)))], rel=0.1)


# ---------------------------------------------------------------- comparison
def figures(rise=100.0, ripple=5.0, attack=3.0, release=18.0, low=0.06, high=0.50):
    one = {"rise_mv": rise, "ripple_mv": ripple, "attack_ms": attack, "release_ms": release,
           "bp_low_v": low, "bp_high_v": high}
    return {"1k": one, "250": {"rise_mv": 14.0}, "4k": {"rise_mv": 8.0}, "overload": dict(one)}


@pytest.mark.parametrize("model, transistors", [(4.0, 5.0), (6.0, 5.0)])
def test_off_by_more_than_the_limit_in_both_directions(model, transistors):
    rows, off = model_records.comparison_rows(figures(ripple=transistors), figures(ripple=model))
    assert len(off) == 1 and "ripple" in off[0]
    assert rows[3][3] == f"{100 * (model - transistors) / transistors:+.1f} %"


def test_within_the_limit():
    rows, off = model_records.comparison_rows(figures(), figures(rise=95.0, attack=2.8))
    assert off == []
    assert rows[1][3] == "-5.0 %"


def test_bp_compared_on_its_swing():
    # 0.06 V against 0.04 V is 33 % of the value but 9 % of the swing from vcm
    _, off = model_records.comparison_rows(figures(low=0.04), figures(low=0.06))
    assert off == []
    _, off = model_records.comparison_rows(figures(low=0.04), figures(low=0.08))
    assert len(off) == 1 and "least bp" in off[0]


def test_undecided_attack_is_not_compared():
    _, off = model_records.comparison_rows(figures(), figures(attack=None))
    assert len(off) == 2 and all("not compared" in text for text in off)
