# ------------------------------------------------------------------------------
# test_modes.py
# Known-answer tests of the mode benches' figures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiband import MeasurementError
from duiband.modes import crossing
from postrun import fails, passes

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- crossings
def test_crossing_both_directions():
    time = np.linspace(0, 1, 101)
    rising = np.clip(time - 0.4, 0, None)
    assert crossing(time, rising, 0.1, 0.2, 0.9, rising=True) == pytest.approx(0.5)
    assert crossing(time, -rising, -0.1, 0.2, 0.9, rising=False) == pytest.approx(0.5)


def test_crossing_from_the_wrong_side_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError, match="already above"):
        crossing(time, time, 0.1, 0.2, 0.9, rising=True)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing(time, time, 0.1, 0.2, 0.9, rising=False)


# ---------------------------------------------------------------- modes_trim
def test_trim_ends_against_idle(capsys):
    figures, _ = passes(capsys, "modes_trim", CASES / "modes_trim_known")
    # trips at -70/-55/-90 mV and +66/+80/+41 mV from idle, a 40 us decision
    # time on both ramps, which the mean of the two crossings cancels
    for channel, low, high, idle in (("500", 70, 66, -12), ("1k", 55, 80, 7), ("2k", 90, 41, 30)):
        assert figures[f"trim_low_{channel}_mv"] == pytest.approx(low, abs=0.3)
        assert figures[f"trim_high_{channel}_mv"] == pytest.approx(high, abs=0.3)
        assert figures[f"env_{channel}_idle_mv"] == pytest.approx(idle, abs=0.01)


def test_trim_inverted_comparator_fails(capsys):
    fails(capsys, "modes_trim", CASES / "modes_trim_inverted", "already above")


def test_trim_truncated_fails(capsys):
    fails(capsys, "modes_trim", CASES / "modes_trim_truncated", "truncated run")


# ---------------------------------------------------------------- modes_supply
def test_supply_by_mode(capsys):
    figures, _ = passes(capsys, "modes_supply", CASES / "modes_supply_known")
    assert figures["tap_shift_pct"] == pytest.approx(0.4, rel=1e-3)
    assert figures["tap_shift_cmp_pct"] == pytest.approx(0.05, rel=1e-3)
    assert figures["idd_all_ua"] == pytest.approx(1.10, rel=1e-3)
    for mode, current in (("500", 300), ("1k", 330), ("2k", 390), ("off", 12)):
        assert figures[f"idd_{mode}_na"] == pytest.approx(current, rel=1e-3)
    for channel, current in (("500", 12), ("1k", 13), ("2k", 14)):
        assert figures[f"cmp_{channel}_na"] == pytest.approx(current, rel=1e-3)


def test_supply_worst_tap_in_both_orders(capsys, tmp_path):
    rows = [line.split() for line in (CASES / "modes_supply_known" / "modes_supply.txt").read_text().splitlines()]
    # names kept, the 18 tap columns reversed, so the worst tap moves
    rows = rows[:1] + [row[:5] + row[5:][::-1] for row in rows[1:]]
    (tmp_path / "modes_supply.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    figures, _ = passes(capsys, "modes_supply", tmp_path)
    assert figures["tap_shift_pct"] == pytest.approx(0.4, rel=1e-3)


def test_supply_truncated_fails(capsys):
    fails(capsys, "modes_supply", CASES / "modes_supply_truncated", "truncated run")


# ---------------------------------------------------------------- modes_enable
def test_enable_settling(capsys):
    figures, _ = passes(capsys, "modes_enable", CASES / "modes_enable_known")
    # env = final + step exp(-t / tau), within 2 mV after tau ln(step / 2 mV)
    for channel, step, tau in (("500", 30, 8), ("1k", 20, 4), ("2k", 50, 2)):
        assert figures[f"settle_{channel}_ms"] == pytest.approx(tau * np.log(step / 2), rel=0.01)
    for number, channel in enumerate(("500", "1k", "2k")):
        assert figures[f"park_{channel}_mv"] == pytest.approx(2 * (number + 1), rel=1e-3)


def test_enable_still_drifting_fails(capsys):
    fails(capsys, "modes_enable", CASES / "modes_enable_drifting", "still moves")


# ---------------------------------------------------------------- modes_change
def test_change_rise_and_vcm(capsys):
    figures, _ = passes(capsys, "modes_change", CASES / "modes_change_known")
    # env_2k - vcm: 15 mV plus a 2 mV ripple, bumps of 0.9 and 0.4 mV after
    # the changes; vcm bumps of +1.2 and -0.7 mV
    assert figures["env_2k_rise_off_mv"] == pytest.approx(0.9, abs=0.02)
    # the first bump still stands in the 10 ms before the second change
    assert figures["env_2k_rise_on_mv"] == pytest.approx(0.4 - 0.9, abs=0.02)
    assert figures["vcm_move_off_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["vcm_move_on_mv"] == pytest.approx(0.7, abs=0.01)


def test_change_away_from_a_crest_fails(capsys):
    fails(capsys, "modes_change", CASES / "modes_change_zero", "from vcm at the change")


# ---------------------------------------------------------------- env_cmp alone
def test_cmp_trim_steps_threshold_and_hysteresis(capsys):
    figures, _ = passes(capsys, "cmp_trim", CASES / "cmp_trim_known")
    # trips of the case, the largest step 1.2 mV at 191-192 and the least
    # 0.5 mV at 127-128; a 75 us decision time on ramps of 20 and 5 mV/ms
    assert figures["trip_0_mv"] == pytest.approx(-74.0, abs=0.05)
    assert figures["trip_255_mv"] == pytest.approx(74.1, abs=0.05)
    assert figures["step_max_mv"] == pytest.approx(1.2, abs=0.05)
    assert figures["step_least_mv"] == pytest.approx(0.5, abs=0.05)
    assert figures["decision_us"] == pytest.approx(75, abs=3)
    assert figures["threshold_mv"] == pytest.approx(34.0, abs=0.2)
    assert figures["hysteresis_mv"] == pytest.approx(13.0, abs=0.3)
    assert figures["polarity"] == 1


def test_cmp_trim_swapped_inputs_show_in_polarity(capsys):
    figures, _ = passes(capsys, "cmp_trim", CASES / "cmp_trim_swapped")
    assert figures["polarity"] == -1


def test_cmp_drift_worst_target_with_sign(capsys):
    figures, _ = passes(capsys, "cmp_drift", CASES / "cmp_drift_known")
    # moves of -1.2, +0.4, +2.1 mV cold and +3.1, -0.6, -4.7 mV hot
    assert figures["drift_cold_mv"] == pytest.approx(2.1, abs=0.05)
    assert figures["drift_hot_mv"] == pytest.approx(-4.7, abs=0.05)


def test_cmp_drift_missing_temperature_fails(capsys, tmp_path):
    for path in (CASES / "cmp_drift_known").iterdir():
        if not path.name.startswith("cmp_drift_70_"):
            (tmp_path / path.name).write_text(path.read_text())
    fails(capsys, "cmp_drift", tmp_path, "no such file")
