# ------------------------------------------------------------------------------
# test_bank_tones.py
# Known-answer tests of the bank's tone, step and bias-coupling figures
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from duiband.tones import tone_end, tone_periods
from postrun import fails, passes

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- tone timing
@pytest.mark.parametrize("frequency, periods", [(125, 8), (250, 8), (500, 10), (1e3, 20), (2e3, 40),
                                                (4e3, 80), (8e3, 160)])
def test_tone_periods(frequency, periods):
    # at least eight periods and at least 20 ms, whole periods
    assert tone_periods(frequency) == periods
    assert tone_end(frequency) == pytest.approx(1e-3 + periods / frequency)


# ---------------------------------------------------------------- centre tone of ch500
def test_bank_tone_centre_known(capsys):
    figures, out = passes(capsys, "bank_tone_500", CASES / "bank_tone_500_known")
    # 90 mV (1 - e^(-20 ms / 2.606 ms)) at the end of the tone
    assert figures["env_500_mv"] == pytest.approx(90 * (1 - math.exp(-20 / (6 / math.log(10)))), abs=0.01)
    assert figures["env_1k_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["env_2k_mv"] == pytest.approx(8.0, abs=0.01)
    # 1.5 mV of ripple and the 0.15 mV that the attack still adds over the last two periods
    assert 1.5 <= figures["ripple_500_mv"] <= 1.65
    # 90 % of the rise 6 ms after the start, where the ripple is zero
    assert figures["attack_500_ms"] == pytest.approx(6.0, abs=0.02)
    # 3 V/s from 89.96 mV to 5 mV over idle: 28.32 ms, 14.16 periods of 500 Hz
    release = (figures["env_500_mv"] - 5) / 3
    assert figures["release_500_ms"] == pytest.approx(release, abs=0.05)
    assert figures["release_500_periods"] == pytest.approx(release * 0.5, abs=0.025)
    assert figures["hd3_500_dbc"] == pytest.approx(-40.0, abs=0.2)
    # ch2k rises 80 mV at its own centre and 8 mV at 500 Hz
    assert figures["centre_2k_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["rej_2k_db"] == pytest.approx(20.0, abs=0.01)
    assert "lower bound" not in out


@pytest.mark.parametrize("case, message", [
    ("bank_tone_500_falling", "no attack"),
    ("bank_tone_500_truncated", "truncated run"),
])
def test_bank_tone_bad_case_fails(capsys, case, message):
    fails(capsys, "bank_tone_500", CASES / case, message)


# ---------------------------------------------------------------- step
@pytest.mark.parametrize("case, sign", [("bank_step_known", 1), ("bank_step_falling", -1)])
def test_bank_step_known(capsys, case, sign):
    figures, _ = passes(capsys, "bank_step", CASES / case)
    # 40 mV e^(-t/tau) to within 1 mV takes tau ln(40), whichever way the step goes
    for channel, tau in (("500", 2.0), ("1k", 1.0), ("2k", 0.5)):
        assert figures[f"ringdown_{channel}_ms"] == pytest.approx(tau * math.log(40), abs=0.02)
        assert figures[f"lp_{channel}_shift_mv"] == pytest.approx(sign * 54.0, abs=0.01)


def test_bank_step_truncated_fails(capsys):
    fails(capsys, "bank_step", CASES / "bank_step_truncated", "truncated run")


# ---------------------------------------------------------------- bias coupling
def test_bank_overload_known(capsys):
    figures, out = passes(capsys, "bank_overload", CASES / "bank_overload_known")
    # OTA_Q of ch2k 0.6 % down, the largest change of the ten taps
    assert figures["tap_shift_pct"] == pytest.approx(0.6, abs=0.001)
    assert "tap q_2k: 10.0000 nA idle, 9.9400 nA during the tone, -0.600 %" in out
    # 250 mV peak, sampled 10 us either side of each crest: 250 cos(2 pi 1 kHz 10 us)
    assert "bp_1k swings 249.5 mV peak" in out


@pytest.mark.parametrize("case, message", [
    ("bank_overload_reversed", "not positive"),
    ("bank_overload_truncated", "truncated run"),
    ("bank_overload_no_tone", "did not reach the bank"),
])
def test_bank_overload_bad_case_fails(capsys, case, message):
    fails(capsys, "bank_overload", CASES / case, message)
