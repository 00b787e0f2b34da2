# ------------------------------------------------------------------------------
# test_bank.py
# Known-answer tests of the bank's figures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiband import MeasurementError
from duiband.bank import coverage_dip_db
from postrun import fails, passes, run

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = 50 * 10 ** (np.arange(105) / 40)


def bandpass(frequency, f0, q=2.0, gain=1.0):
    s = 1j * np.asarray(frequency) / f0
    return np.abs(gain * (s / q) / (s * s + s / q + 1))


def crossing_dip_db(low, high, q=2.0):
    """Dip where two unit-gain bandpasses of equal Q cross, at the geometric
    mean of their centres."""
    x = np.sqrt(high / low)
    return 10 * np.log10(1 + q ** 2 * (x - 1 / x) ** 2)


# ---------------------------------------------------------------- coverage
def test_coverage_octave_known():
    responses = [bandpass(SWEEP, f0) for f0 in (500, 1000, 2000)]
    # 10 log10(3) = 4.77 dB at sqrt(2) from each centre
    assert coverage_dip_db(SWEEP, responses, 500, 2000) == pytest.approx(crossing_dip_db(500, 1000), abs=0.01)


@pytest.mark.parametrize("centres, deeper", [((460, 1000, 2000), (460, 1000)),
                                             ((500, 1000, 2200), (1000, 2200))])
def test_coverage_worst_crossing_in_both_orders(centres, deeper):
    responses = [bandpass(SWEEP, f0) for f0 in centres]
    expected = crossing_dip_db(*deeper)
    assert coverage_dip_db(SWEEP, responses, 500, 2000) == pytest.approx(expected, abs=0.01)
    assert coverage_dip_db(SWEEP, responses[::-1], 500, 2000) == pytest.approx(expected, abs=0.01)


def test_coverage_unequal_q_and_gain():
    dense = np.logspace(np.log10(500), np.log10(2000), 100001)
    shapes = [(480, 1.8, 1.0), (1000, 2.0, 1.0), (2100, 2.4, 0.9)]
    expected = -20 * np.log10(np.max([bandpass(dense, *shape) for shape in shapes], axis=0).min())
    responses = [bandpass(SWEEP, *shape) for shape in shapes]
    assert coverage_dip_db(SWEEP, responses, 500, 2000) == pytest.approx(expected, abs=0.02)


def test_coverage_over_unity_is_negative():
    responses = [bandpass(SWEEP, f0, gain=2.0) for f0 in (500, 1000, 2000)]
    found = coverage_dip_db(SWEEP, responses, 500, 2000)
    assert found == pytest.approx(crossing_dip_db(500, 1000) - 20 * np.log10(2), abs=0.01)
    assert found < 0


def test_coverage_decibels_fail():
    responses = [20 * np.log10(bandpass(SWEEP, f0)) for f0 in (500, 1000, 2000)]
    with pytest.raises(MeasurementError, match="positive"):
        coverage_dip_db(SWEEP, responses, 500, 2000)


@pytest.mark.parametrize("start, stop", [(500, 1500), (600, 20e3)])
def test_coverage_short_sweep_fails(start, stop):
    inside = (SWEEP >= start) & (SWEEP <= stop)
    responses = [bandpass(SWEEP[inside], f0) for f0 in (500, 1000, 2000)]
    with pytest.raises(MeasurementError, match="does not cover"):
        coverage_dip_db(SWEEP[inside], responses, 500, 2000)


# ---------------------------------------------------------------- bank_ac post
def test_bank_ac_octave(capsys):
    figures, _ = passes(capsys, "bank_ac", CASES / "bank_ac_octave")
    for channel, f0 in (("500", 500), ("1k", 1000), ("2k", 2000)):
        assert figures[f"f0_{channel}_hz"] == pytest.approx(f0, rel=0.005)
        assert figures[f"q_{channel}"] == pytest.approx(2.0, rel=0.01)
    assert figures["ratio_1k_500"] == pytest.approx(2.0, rel=0.01)
    assert figures["ratio_2k_1k"] == pytest.approx(2.0, rel=0.01)
    assert figures["coverage_dip_db"] == pytest.approx(crossing_dip_db(500, 1000), abs=0.01)
    assert figures["bp_500_idle_mv"] == pytest.approx(2.0)
    assert figures["lp_1k_idle_mv"] == pytest.approx(-6.0)
    assert figures["env_2k_idle_mv"] == pytest.approx(22.0)


@pytest.mark.parametrize("case, ratio_low, ratio_high, deeper", [
    ("bank_ac_low_dip", 1000 / 460, 2.0, (460, 1000)),
    ("bank_ac_high_dip", 2.0, 2.2, (1000, 2200)),
])
def test_bank_ac_ratios_and_worst_crossing(capsys, case, ratio_low, ratio_high, deeper):
    figures, _ = passes(capsys, "bank_ac", CASES / case)
    assert figures["ratio_1k_500"] == pytest.approx(ratio_low, rel=0.005)
    assert figures["ratio_2k_1k"] == pytest.approx(ratio_high, rel=0.005)
    assert figures["coverage_dip_db"] == pytest.approx(crossing_dip_db(*deeper), abs=0.01)


def test_bank_ac_columns_in_any_order(capsys, tmp_path):
    reference, _ = passes(capsys, "bank_ac", CASES / "bank_ac_octave")
    for name in ("ac.txt", "op.txt"):
        rows = [line.split() for line in (CASES / "bank_ac_octave" / name).read_text().splitlines()]
        # scale first, the other columns reversed
        rows = [row[:1] + row[1:][::-1] for row in rows]
        (tmp_path / name).write_text("\n".join(" ".join(row) for row in rows) + "\n")
    figures, _ = passes(capsys, "bank_ac", tmp_path)
    assert figures == reference


@pytest.mark.parametrize("case, message", [
    ("bank_ac_decibels", "must be positive"),
    ("bank_ac_truncated", "does not cover 500 to 2000 Hz"),
    ("bank_ac_latched", "lp_2k idle over 50 mV"),
])
def test_bank_ac_bad_case_fails(capsys, case, message):
    fails(capsys, "bank_ac", CASES / case, message)


# ---------------------------------------------------------------- bank_startup post
def test_bank_startup_slowest_tap(capsys):
    figures, _ = passes(capsys, "bank_startup", CASES / "bank_startup_1p2ms")
    # 0.4 ms on OTA_Q of ch2k, ln(20) time constants to 5 %
    assert figures["startup_ms"] == pytest.approx(0.4 * np.log(20), rel=0.01)


def test_bank_startup_slowest_tap_moved(capsys, tmp_path):
    rows = [line.split() for line in (CASES / "bank_startup_1p2ms" / "bank_startup.txt").read_text().splitlines()]
    # names kept, currents reversed, so the slow tap becomes OTA_I of ch500
    rows = rows[:1] + [row[:1] + row[1:][::-1] for row in rows[1:]]
    (tmp_path / "bank_startup.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    figures, _ = passes(capsys, "bank_startup", tmp_path)
    assert figures["startup_ms"] == pytest.approx(0.4 * np.log(20), rel=0.01)


def test_bank_startup_truncated_fails(capsys):
    fails(capsys, "bank_startup", CASES / "bank_startup_truncated", "truncated run")


# ---------------------------------------------------------------- bank_noise post
def write_noise(folder, totals):
    for channel, total in totals.items():
        (folder / f"noise_{channel}.txt").write_text(
            " onoise_total onoise_total.m.xa.m1 onoise_total.m.xa.m1.id onoise_total_rsrc\n"
            f" {total:.4e} {0.8 * total:.4e} {0.7 * total:.4e} {0.1 * total:.4e}\n")


def test_bank_noise_each_channel(capsys, tmp_path):
    write_noise(tmp_path, {"500": 2.1e-4, "1k": 2.5e-4, "2k": 3.3e-4})
    code, figures, captured = run(capsys, "bank_noise", tmp_path)
    assert code == 0, captured.err
    assert figures == {"vn_500_uvrms": pytest.approx(210.0), "vn_1k_uvrms": pytest.approx(250.0),
                       "vn_2k_uvrms": pytest.approx(330.0)}
    assert "at bp_2k, m.xa.m1: 264.0 uV rms" in captured.out
    assert ".id" not in captured.out


def test_bank_noise_missing_channel_fails(capsys, tmp_path):
    write_noise(tmp_path, {"500": 2.1e-4, "2k": 3.3e-4})
    fails(capsys, "bank_noise", tmp_path, "noise_1k.txt")


# ---------------------------------------------------------------- tree_startup post
def test_tree_startup_each_tree(capsys):
    figures, _ = passes(capsys, "tree_startup", CASES / "tree_startup_known")
    # 0.0667 ms on OTA_FB of the channel tree, 0.25 ms on OTA_FB of ch1k,
    # ln(20) time constants to 5 %
    assert figures["startup_tree_ms"] == pytest.approx(0.0667 * np.log(20), rel=0.01)
    assert figures["startup_bank_ms"] == pytest.approx(0.25 * np.log(20), rel=0.01)


def test_tree_startup_truncated_fails(capsys):
    fails(capsys, "tree_startup", CASES / "tree_startup_truncated", "truncated run")
