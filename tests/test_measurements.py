# ------------------------------------------------------------------------------
# test_measurements.py
# Known-answer tests of the measurement functions
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from duiband import MeasurementError
from duiband.ac import centre_and_q
from duiband.gm import gm_flatness
from duiband.hd3 import harmonic_dbc
from duiband.settle import (attack_time, envelope_response, envelope_ripple, rejection_db,
                            settle_time, startup_time, step_overshoot)


def bandpass(frequency, f0, q):
    s = 1j * frequency / f0
    return np.abs((s / q) / (s * s + s / q + 1))


# ---------------------------------------------------------------- centre and Q
@pytest.mark.parametrize("f0, q", [(1000, 2.0), (800, 1.6), (1200, 2.4), (1000, 4.0)])
def test_centre_and_q_known(f0, q):
    frequency = np.logspace(2, 4, 201)
    found_f0, found_q = centre_and_q(frequency, bandpass(frequency, f0, q))
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.01)


def test_centre_and_q_lowpass_fails():
    frequency = np.logspace(2, 4, 101)
    with pytest.raises(MeasurementError):
        centre_and_q(frequency, 1 / np.abs(1 + 1j * frequency / 1000))


def test_centre_and_q_zero_magnitude_fails():
    frequency = np.logspace(2, 4, 101)
    magnitude = bandpass(frequency, 1000, 2)
    magnitude[10] = 0
    with pytest.raises(MeasurementError):
        centre_and_q(frequency, magnitude)


# ---------------------------------------------------------------- Gm flatness
def test_gm_flatness_known():
    vd = np.linspace(-0.2, 0.2, 401)
    gm0, deviation = gm_flatness(vd, 100e-9 * vd * (1 - vd ** 2), 0.15)
    assert gm0 == pytest.approx(100e-9, rel=1e-3)
    assert deviation == pytest.approx(6.75, abs=0.05)


def test_gm_flatness_rising_gm():
    # Gm rising away from zero counts as deviation too
    vd = np.linspace(-0.15, 0.15, 301)
    _, deviation = gm_flatness(vd, 50e-9 * (vd + vd ** 3), 0.15)
    assert deviation == pytest.approx(6.75, abs=0.05)


def test_gm_flatness_asymmetric_worst_side():
    vd = np.linspace(-0.15, 0.15, 301)
    current = 100e-9 * (vd - 0.5 * vd ** 2)
    _, deviation = gm_flatness(vd, current, 0.15)
    assert deviation == pytest.approx(15.0, abs=0.1)
    _, mirrored = gm_flatness(vd, -current[::-1], 0.15)
    assert mirrored == pytest.approx(deviation, abs=1e-6)


def test_gm_flatness_swapped_sign_fails():
    vd = np.linspace(-0.15, 0.15, 301)
    with pytest.raises(MeasurementError, match="not positive"):
        gm_flatness(vd, -100e-9 * vd, 0.15)


# ---------------------------------------------------------------- HD3
@pytest.mark.parametrize("ratio, expected", [(0.01, -40.0), (0.02, -33.98), (0.001, -60.0)])
def test_hd3_known(ratio, expected):
    time = np.linspace(0, 20e-3, 2001)
    phase = 2 * np.pi * 1e3 * time
    signal = 0.1 * np.sin(phase) - 0.1 * ratio * np.sin(3 * phase) + 0.01 * np.sin(2 * phase)
    assert harmonic_dbc(time, signal, 1e3, 10e-3, 10) == pytest.approx(expected, abs=0.1)


def test_hd3_short_record_fails():
    time = np.linspace(0, 15e-3, 1501)
    with pytest.raises(MeasurementError):
        harmonic_dbc(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 10e-3, 10)


# ---------------------------------------------------------------- settling
def test_settle_time_known_edge():
    time = np.linspace(0, 10e-3, 10001)
    signal = np.where(time < 1e-3, 0.0, 0.1 * np.exp(-(time - 1e-3) / 1e-3))
    # 100 mV e^(-t/1 ms) falls under 1 mV after ln(100) ms
    assert settle_time(time, signal, 1e-3, 0.0, 1e-3, hold=1e-3) == pytest.approx(np.log(100) * 1e-3, rel=1e-3)


def test_settle_time_from_below():
    time = np.linspace(0, 10e-3, 10001)
    signal = np.where(time < 1e-3, 0.0, -0.1 * np.exp(-(time - 1e-3) / 1e-3))
    assert settle_time(time, signal, 1e-3, 0.0, 1e-3, hold=1e-3) == pytest.approx(np.log(100) * 1e-3, rel=1e-3)


def test_settle_time_never_left_is_zero():
    time = np.linspace(0, 10e-3, 101)
    assert settle_time(time, np.zeros_like(time), 1e-3, 0.0, 1e-3, hold=1e-3) == 0.0


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 10e-3, 101)
    with pytest.raises(MeasurementError):
        settle_time(time, 0.1 * np.exp(-time / 10e-3), 0.0, 0.0, 1e-3, hold=1e-3)


def test_startup_worst_tap_in_both_orders():
    time = np.linspace(0, 6e-3, 6001)
    late = np.clip(time - 1e-4, 0, None)
    fast = 10e-9 * (1 - np.exp(-late / 0.1e-3))
    slow = 10e-9 * (1 - np.exp(-late / 0.4e-3))
    expected = 0.4e-3 * np.log(20)
    assert startup_time(time, [fast, slow], 1e-4) == pytest.approx(expected, rel=0.01)
    assert startup_time(time, [slow, fast], 1e-4) == pytest.approx(expected, rel=0.01)


def test_startup_dead_tap_fails():
    time = np.linspace(0, 6e-3, 601)
    with pytest.raises(MeasurementError, match="not positive"):
        startup_time(time, [np.zeros_like(time)], 1e-4)


def test_step_overshoot_both_directions():
    time = np.linspace(0, 4e-3, 4001)
    shape = np.where(time < 1e-3, 0.0, 1 + 0.1 * np.exp(-(time - 1e-3) / 0.2e-3) * np.sin(2 * np.pi * 2e3 * (time - 1e-3)))
    rising = step_overshoot(time, 0.2 + 0.01 * shape, 1e-3, 0.2, 0.21)
    falling = step_overshoot(time, 0.2 - 0.01 * shape, 1e-3, 0.2, 0.19)
    assert rising == pytest.approx(falling)
    assert 5.0 < rising < 10.0


# ---------------------------------------------------------------- envelope
def tone_envelope(rise, idle=0.3):
    time = np.linspace(0, 21e-3, 2101)
    env = np.full_like(time, idle)
    env[time >= 1e-3] += rise * (1 - np.exp(-(time[time >= 1e-3] - 1e-3) / 2e-3))
    return time, env


def test_envelope_response_against_own_idle():
    time, env = tone_envelope(0.06, idle=0.33)
    rise = envelope_response(time, env, 21e-3, 1e3, idle=0.33)
    assert rise == pytest.approx(0.06, rel=0.001)


@pytest.mark.parametrize("rise", [0.0, -0.005, 0.001])
def test_envelope_response_small(rise):
    time, env = tone_envelope(rise)
    assert envelope_response(time, env, 21e-3, 250.0, idle=0.3) == pytest.approx(rise, abs=1e-5)


@pytest.mark.parametrize("other, expected, bound", [
    (0.0, 35.563, True), (-0.005, 35.563, True), (0.0005, 35.563, True),
    (0.001, 35.563, False), (0.006, 20.0, False)])
def test_rejection_floor(other, expected, bound):
    assert rejection_db(0.06, other) == (pytest.approx(expected, abs=0.01), bound)


def test_rejection_both_orders():
    assert rejection_db(0.006, 0.06)[0] == pytest.approx(-20.0, abs=0.01)
    assert rejection_db(0.06, 0.006)[0] == pytest.approx(20.0, abs=0.01)


# ---------------------------------------------------------------- ripple and attack
def rippled_tone(rise=0.06, ripple=0.0, attack=3e-3, idle=0.3, delay=0.0, step=10e-6):
    """Exponential attack to 90 % of `rise` after `attack`, from `delay` after
    the tone starts at 1 ms, less a raised-cosine ripple that is zero at every
    whole period of the 1 kHz tone."""
    time = np.arange(0, 21e-3 + step / 2, step)
    elapsed = np.clip(time - 1e-3 - delay, 0, None)
    env = idle + rise * (1 - np.exp(-elapsed * np.log(10) / attack))
    env -= ripple * (1 - np.cos(2 * np.pi * 1e3 * np.clip(time - 1e-3, 0, None))) / 2
    return time, env


@pytest.mark.parametrize("ripple", [0.5e-3, 1e-3, 2e-3, 4e-3])
def test_envelope_ripple_known(ripple):
    time, env = rippled_tone(ripple=ripple)
    assert envelope_ripple(time, env, 21e-3, 1e3) == pytest.approx(ripple, abs=2e-6)


def test_envelope_ripple_window():
    time, env = rippled_tone(ripple=1e-3, attack=1e-3)
    assert envelope_ripple(time, env, 21e-3, 1e3) == pytest.approx(1e-3, abs=2e-6)

    # the last two periods of a tone cut at 3 ms hold the whole attack
    assert envelope_ripple(time, env, 3e-3, 1e3) > 0.05

    # a deeper trough one period before the last is seen by two periods only
    env[(time > 19.4e-3) & (time < 19.6e-3)] -= 2e-3
    assert envelope_ripple(time, env, 21e-3, 1e3) == pytest.approx(3e-3, abs=2e-6)
    assert envelope_ripple(time, env, 21e-3, 1e3, periods=1) == pytest.approx(1e-3, abs=2e-6)


def test_envelope_ripple_coarse_record_fails():
    time, env = rippled_tone(ripple=1e-3, step=100e-6)
    with pytest.raises(MeasurementError, match="time step"):
        envelope_ripple(time, env, 21e-3, 1e3)


def test_envelope_ripple_truncated_fails():
    time, env = rippled_tone(ripple=1e-3)
    cut = time <= 20.5e-3
    with pytest.raises(MeasurementError, match="does not cover"):
        envelope_ripple(time[cut], env[cut], 21e-3, 1e3)


@pytest.mark.parametrize("attack", [1e-3, 2e-3, 4e-3, 8e-3])
def test_attack_time_known(attack):
    # the band is 10 % of the crest at the end of the tone, which a slow
    # attack has not quite reached
    time, env = rippled_tone(attack=attack)
    tau = attack / np.log(10)
    final = 1 - np.exp(-20e-3 / tau)
    expected = -tau * np.log(1 - 0.9 * final)
    assert attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3) == pytest.approx(expected, rel=0.002)


def test_attack_time_with_ripple():
    # 1.5 mV of ripple is zero at 3 ms, where the attack crosses into the band
    time, env = rippled_tone(rise=0.062, ripple=1.5e-3)
    assert attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3) == pytest.approx(3e-3, abs=10e-6)


def test_attack_time_against_own_idle():
    time, env = rippled_tone(idle=0.25, attack=2e-3)
    assert attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.25) == pytest.approx(2e-3, rel=0.005)


def test_attack_time_last_exit_counts():
    time, env = rippled_tone(attack=2e-3)
    env[(time > 10e-3) & (time < 10.5e-3)] -= 0.02
    assert attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3) == pytest.approx(9.5e-3, abs=20e-6)


def test_attack_time_falling_envelope_fails():
    time, env = rippled_tone(rise=-0.06, idle=0.3)
    with pytest.raises(MeasurementError, match="no attack"):
        attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3)


def test_attack_time_ripple_over_band_fails():
    time, env = rippled_tone(rise=0.06, ripple=8e-3)
    with pytest.raises(MeasurementError, match="attack undecided"):
        attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3)


@pytest.mark.parametrize("delay, expected", [(17.5e-3, 17.7e-3), (18e-3, None)])
def test_attack_time_hold_before_tone_end(delay, expected):
    # settling 2.3 ms before the end of the tone passes, 1.8 ms does not
    time, env = rippled_tone(attack=0.2e-3, delay=delay)
    if expected is None:
        with pytest.raises(MeasurementError, match="before the end of the record"):
            attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3)
    else:
        assert attack_time(time, env, 1e-3, 21e-3, 1e3, idle=0.3) == pytest.approx(expected, abs=10e-6)


def test_attack_time_truncated_fails():
    time, env = rippled_tone()
    cut = time <= 20.5e-3
    with pytest.raises(MeasurementError, match="does not cover"):
        attack_time(time[cut], env[cut], 1e-3, 21e-3, 1e3, idle=0.3)
