#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# generate.py
# Writes the synthetic bench outputs under tests/cases
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VCM = 0.28


def write(folder, name, columns):
    """Write a table in the layout of ngspice's wrdata with wr_vecnames."""
    path = HERE / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" " + "".join(f"{key:<16s}" for key in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def bandpass(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return np.abs(gain * (s / q) / (s * s + s / q + 1))


# ---------------------------------------------------------------- ac
def ac_cases():
    frequency = np.logspace(2, 4, 101)
    op = {"v(bp)": [VCM + 0.004], "v(lp)": [VCM - 0.006], "v(env)": [VCM + 0.021], "v(vcm)": [VCM]}
    write("ac_f1000_q2", "ac.txt", {"frequency": frequency, "bp_mag": bandpass(frequency, 1000, 2)})
    write("ac_f1000_q2", "op.txt", {"a": [1.0], **op})
    write("ac_f1250_q16", "ac.txt", {"frequency": frequency, "bp_mag": bandpass(frequency, 1250, 1.6, 0.8)})
    write("ac_f1250_q16", "op.txt", {"a": [1.0], **op})

    latched = dict(op, **{"v(lp)": [1.62]})
    write("ac_latched", "ac.txt", {"frequency": frequency, "bp_mag": bandpass(frequency, 1000, 2)})
    write("ac_latched", "op.txt", {"a": [1.0], **latched})

    # peak at the top edge of the sweep
    narrow = np.logspace(2, 3, 51)
    write("ac_edge", "ac.txt", {"frequency": narrow, "bp_mag": bandpass(narrow, 1000, 2)})
    write("ac_edge", "op.txt", {"a": [1.0], **op})


# ---------------------------------------------------------------- gm
def gm_cases():
    vd = np.linspace(-0.16, 0.16, 161)
    # i = g vd (1 - k vd^2) has dI/dvd = g (1 - 3 k vd^2), 6.75 % low at 150 mV
    g, k = 150e-9, 1.0
    write("gm_dev675", "gm.txt", {"vd": vd, "iout": g * vd * (1 - k * vd ** 2)})
    write("gm_inverted", "gm.txt", {"vd": vd, "iout": -g * vd * (1 - k * vd ** 2)})
    short = np.linspace(-0.10, 0.10, 101)
    write("gm_short", "gm.txt", {"vd": short, "iout": g * short})


# ---------------------------------------------------------------- hd3
def hd3_cases():
    time = np.linspace(0, 20e-3, 1001)
    phase = 2 * np.pi * 1e3 * time
    bp = VCM + 0.1 * np.sin(phase) + 0.001 * np.sin(3 * phase + 0.3) + 0.002 * np.sin(2 * phase)
    write("hd3_m40", "hd3.txt", {"time": time, "v(bp)": bp})
    cut = time <= 15e-3
    write("hd3_truncated", "hd3.txt", {"time": time[cut], "v(bp)": bp[cut]})


# ---------------------------------------------------------------- burst
def envelope(time, idle, rise, frequency, tone_start=1e-3, tone_end=21e-3, tau=4e-3, leak=5.0):
    """Idle, then an exponential attack with a ripple of one tone period, then
    a linear release at `leak` volts per second."""
    env = np.full_like(time, idle)
    on = (time >= tone_start) & (time <= tone_end)
    attack = 1 - np.exp(-(time[on] - tone_start) / tau)
    ripple = 0.002 * np.mod(time[on] * frequency, 1.0)
    env[on] = idle + rise * attack - ripple
    after = time > tone_end
    top = idle + rise * (1 - np.exp(-(tone_end - tone_start) / tau)) - 0.002 * np.mod(tone_end * frequency, 1.0)
    env[after] = np.maximum(idle, top - leak * (time[after] - tone_end))
    return env


def rippled_envelope(time, idle, rise, ripple, attack, frequency=1e3, tone_start=1e-3,
                     tone_end=21e-3, leak=5.0):
    """Idle, then an exponential attack that reaches 90 % of `rise` after
    `attack`, less a raised-cosine ripple of `ripple` peak-to-peak that is zero
    at every whole period of the tone, then a linear release."""
    tau = attack / np.log(10)
    env = np.full_like(time, idle)
    on = (time >= tone_start) & (time <= tone_end)
    elapsed = time[on] - tone_start
    env[on] = (idle + rise * (1 - np.exp(-elapsed / tau))
               - ripple * (1 - np.cos(2 * np.pi * frequency * elapsed)) / 2)
    after = time > tone_end
    top = idle + rise * (1 - np.exp(-(tone_end - tone_start) / tau))
    env[after] = np.maximum(idle, top - leak * (time[after] - tone_end))
    return env


def burst_cases():
    long_time = np.linspace(0, 61e-3, 3051)
    short_time = np.linspace(0, 21e-3, 1051)
    idle = VCM + 0.015
    tones = {
        "burst_typical": (0.062, 0.005, 0.003),
        "burst_floor": (0.062, 0.0, -0.004),
    }
    for folder, (rise_1k, rise_250, rise_4k) in tones.items():
        write(folder, "burst_1k.txt", {"time": long_time,
                                       "v(env)": envelope(long_time, idle, rise_1k, 1e3)})
        write(folder, "burst_250.txt", {"time": short_time,
                                        "v(env)": envelope(short_time, idle, rise_250, 250.0)})
        write(folder, "burst_4k.txt", {"time": short_time,
                                       "v(env)": envelope(short_time, idle, rise_4k, 4e3)})

    # a 250 Hz response of exactly 1 mV, with no ripple
    flat = np.full_like(short_time, idle)
    flat[(short_time >= 1e-3) & (short_time <= 21e-3)] += 0.001
    write("burst_exact_floor", "burst_1k.txt", {"time": long_time,
                                                "v(env)": envelope(long_time, idle, 0.062, 1e3)})
    write("burst_exact_floor", "burst_250.txt", {"time": short_time, "v(env)": flat})
    write("burst_exact_floor", "burst_4k.txt", {"time": short_time,
                                                "v(env)": envelope(short_time, idle, 0.010, 4e3)})

    # the 1 kHz run stops in the middle of its tone
    write("burst_truncated", "burst_1k.txt", {"time": long_time[:750],
                                              "v(env)": envelope(long_time, idle, 0.062, 1e3)[:750]})
    write("burst_truncated", "burst_250.txt", {"time": short_time,
                                               "v(env)": envelope(short_time, idle, 0.005, 250.0)})
    write("burst_truncated", "burst_4k.txt", {"time": short_time,
                                              "v(env)": envelope(short_time, idle, 0.003, 4e3)})

    # A 62 mV rise with 1.5 mV of ripple and a 3 ms attack. The ripple is small
    # enough that env stays in the 10 % band once the attack has crossed into it.
    attack = rippled_envelope(long_time, idle, 0.062, 0.0015, 3e-3)
    write("burst_attack_3ms", "burst_1k.txt", {"time": long_time, "v(env)": attack})
    write("burst_attack_3ms", "burst_250.txt", {"time": short_time,
                                                "v(env)": envelope(short_time, idle, 0.005, 250.0)})
    write("burst_attack_3ms", "burst_4k.txt", {"time": short_time,
                                               "v(env)": envelope(short_time, idle, 0.003, 4e3)})

    # the same envelope mirrored about idle, so it falls during the tone
    write("burst_falling", "burst_1k.txt", {"time": long_time, "v(env)": 2 * idle - attack})
    write("burst_falling", "burst_250.txt", {"time": short_time,
                                             "v(env)": envelope(short_time, idle, 0.005, 250.0)})
    write("burst_falling", "burst_4k.txt", {"time": short_time,
                                            "v(env)": envelope(short_time, idle, 0.003, 4e3)})

    # no release: the leak is missing, so env holds its crest to the end
    write("burst_held", "burst_1k.txt", {"time": long_time,
                                         "v(env)": envelope(long_time, idle, 0.062, 1e3, leak=0.0)})
    write("burst_held", "burst_250.txt", {"time": short_time,
                                          "v(env)": envelope(short_time, idle, 0.005, 250.0)})
    write("burst_held", "burst_4k.txt", {"time": short_time,
                                         "v(env)": envelope(short_time, idle, 0.003, 4e3)})


# ---------------------------------------------------------------- ringdown
def ringdown_cases():
    time = np.linspace(0, 41e-3, 4101)
    idle = VCM - 0.006
    bp = np.full_like(time, idle)
    on = (time >= 1e-3) & (time <= 21e-3)
    bp[on] += 0.25 * np.sin(2 * np.pi * 1e3 * (time[on] - 1e-3))
    after = time > 21e-3
    # 40 mV e^(-t/1 ms) cos(2 pi 1 kHz t): its last peak over 1 mV is at 3.5 ms
    bp[after] += 0.04 * np.exp(-(time[after] - 21e-3) / 1e-3) * np.cos(2 * np.pi * 1e3 * (time[after] - 21e-3))
    write("ringdown_3p6ms", "ringdown.txt", {"time": time, "v(bp)": bp})

    slow = np.full_like(time, idle)
    slow[on] = bp[on]
    slow[after] += 0.04 * np.exp(-(time[after] - 21e-3) / 10e-3)
    write("ringdown_unsettled", "ringdown.txt", {"time": time, "v(bp)": slow})


# ---------------------------------------------------------------- startup
def startup_cases():
    time = np.linspace(0, 6e-3, 601)
    ramp = 100e-6
    columns = {"time": time}
    # tap k settles as 10 nA (1 - e^(-t'/tau_k)), within 5 % after 3 tau_k
    for name, tau in (("in", 0.2e-3), ("q", 0.25e-3), ("fb", 0.3e-3), ("i", 0.2e-3), ("pk", 0.1e-3)):
        late = np.clip(time - ramp, 0, None)
        columns[f"i(vtap_{name})"] = 10e-9 * (1 - np.exp(-late / tau))
    write("startup_0p9ms", "startup.txt", columns)

    garbled = HERE / "startup_garbled" / "startup.txt"
    garbled.parent.mkdir(parents=True, exist_ok=True)
    text = (HERE / "startup_0p9ms" / "startup.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    garbled.write_text("\n".join(text) + "\n")


# ---------------------------------------------------------------- peak step
def peak_step_cases():
    time = np.linspace(0, 4e-3, 801)
    env = np.full_like(time, VCM + 0.02)
    after = time >= 2e-3
    t = time[after] - 2e-3
    # second-order step, zeta 0.6 (9.5 % overshoot), wn 2 pi 2 kHz
    zeta, wn = 0.6, 2 * np.pi * 2e3
    wd = wn * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    env[after] += 0.01 * response
    write("peak_step_9p5pct", "peak_step.txt", {"time": time, "v(env)": env})


# ---------------------------------------------------------------- bank
BANK = ("500", "1k", "2k")


def bank_ac_cases():
    # the sweep of the bank's AC deck, 40 points a decade from 50 Hz
    frequency = 50 * 10 ** (np.arange(105) / 40)
    op = {"a": [1.0]}
    for number, channel in enumerate(BANK):
        op[f"v(bp_{channel})"] = [VCM + 0.001 * (2 + number)]
        op[f"v(lp_{channel})"] = [VCM - 0.001 * (5 + number)]
        op[f"v(env_{channel})"] = [VCM + 0.001 * (20 + number)]
    op["v(vcm)"] = [VCM]

    def channels(*centres, q=2.0):
        return {"frequency": frequency, **{f"bp_{channel}_mag": bandpass(frequency, f0, q)
                                           for channel, f0 in zip(BANK, centres)}}

    write("bank_ac_octave", "ac.txt", channels(500, 1000, 2000))
    write("bank_ac_octave", "op.txt", op)

    # one crossing lower than the other, the deeper dip once below and once above 1 kHz
    write("bank_ac_low_dip", "ac.txt", channels(460, 1000, 2000))
    write("bank_ac_low_dip", "op.txt", op)
    write("bank_ac_high_dip", "ac.txt", channels(500, 1000, 2200))
    write("bank_ac_high_dip", "op.txt", op)

    # magnitudes written in dB where ratios belong
    decibels = channels(500, 1000, 2000)
    for channel in BANK:
        decibels[f"bp_{channel}_mag"] = 20 * np.log10(decibels[f"bp_{channel}_mag"])
    write("bank_ac_decibels", "ac.txt", decibels)
    write("bank_ac_decibels", "op.txt", op)

    # the sweep stops at 1.5 kHz
    short = {name: values[frequency <= 1.5e3] for name, values in channels(500, 1000, 2000).items()}
    write("bank_ac_truncated", "ac.txt", short)
    write("bank_ac_truncated", "op.txt", op)

    # ch2k's loop latched with lp at the top of its window
    write("bank_ac_latched", "ac.txt", channels(500, 1000, 2000))
    write("bank_ac_latched", "op.txt", dict(op, **{"v(lp_2k)": [1.62]}))


def bank_startup_cases():
    time = np.linspace(0, 6e-3, 601)
    late = np.clip(time - 100e-6, 0, None)
    columns = {"time": time}
    # every OTA tap settles as 10 nA (1 - e^(-t'/tau)) and every comparator
    # tap as 5 nA, the slowest is OTA_Q of ch2k
    for number, channel in enumerate(BANK):
        for ota in ("in", "q", "fb", "i", "pk", "cmp"):
            tau = 0.4e-3 if (channel, ota) == ("2k", "q") else 0.1e-3 + 0.02e-3 * number
            full = 5e-9 if ota == "cmp" else 10e-9
            columns[f"i(vtap_{ota}_{channel})"] = full * (1 - np.exp(-late / tau))
    write("bank_startup_1p2ms", "bank_startup.txt", columns)

    cut = time <= 3e-3
    write("bank_startup_truncated", "bank_startup.txt",
          {name: values[cut] for name, values in columns.items()})


def tree_startup_cases():
    time = np.linspace(0, 3e-3, 301)
    late = np.clip(time - 100e-6, 0, None)
    columns = {"time": time}
    # the channel tree's taps settle within 0.2 ms, the bank tree's slowest
    # (OTA_FB of ch1k) has a time constant of 0.25 ms
    for ota, tau in (("in", 0.05e-3), ("q", 0.06e-3), ("fb", 0.0667e-3), ("i", 0.05e-3), ("pk", 0.04e-3)):
        columns[f"i(vtap_{ota})"] = 10e-9 * (1 - np.exp(-late / tau))
    for channel in BANK:
        for ota in ("in", "q", "fb", "i", "pk", "cmp"):
            tau = 0.25e-3 if (channel, ota) == ("1k", "fb") else 0.1e-3
            full = 5e-9 if ota == "cmp" else 10e-9
            columns[f"i(vtap_{ota}_{channel})"] = full * (1 - np.exp(-late / tau))
    write("tree_startup_known", "tree_startup.txt", columns)

    cut = time <= 2e-3
    write("tree_startup_truncated", "tree_startup.txt",
          {name: values[cut] for name, values in columns.items()})


def bank_tone_cases():
    # ch500's own tone, ten periods of 500 Hz from 1 ms, then 80 ms of tail
    time = np.linspace(0, 101e-3, 2526)
    idle = VCM + 0.015
    on = (time >= 1e-3) & (time <= 21e-3)
    # 90 mV with a 6 ms attack and 1.5 mV of ripple, then a linear release at
    # 3 V/s, 28.3 ms or 14.2 periods to within 5 mV of idle
    env_500 = rippled_envelope(time, idle, 0.090, 0.0015, 6e-3, frequency=500.0, tone_end=21e-3, leak=3.0)
    bp = np.full_like(time, VCM)
    phase = 2 * np.pi * 500.0 * (time[on] - 1e-3)
    # third harmonic 40 dB under the fundamental
    bp[on] += 0.12 * np.sin(phase) + 0.0012 * np.sin(3 * phase)
    columns = {"time": time,
               "v(env_500)": env_500,
               # the other two channels without ripple, 30 and 8 mV at the end of the tone
               "v(env_1k)": rippled_envelope(time, idle, 0.030, 0.0, 2e-3, frequency=500.0,
                                             tone_end=21e-3, leak=3.0),
               "v(env_2k)": rippled_envelope(time, idle, 0.008, 0.0, 2e-3, frequency=500.0,
                                             tone_end=21e-3, leak=3.0),
               "v(bp_500)": bp}
    # ch2k's own 20 ms tone, from the operating point again, rising 80 mV
    centre_time = np.linspace(0, 21e-3, 2101)
    centre = {"time": centre_time,
              "v(env_2k)": rippled_envelope(centre_time, idle, 0.080, 0.001, 2e-3, frequency=2e3, tone_end=21e-3)}
    write("bank_tone_500_known", "tone_500.txt", columns)
    write("bank_tone_500_known", "centre_2k.txt", centre)

    # the same envelope of ch500 mirrored about idle, so it falls during the tone
    write("bank_tone_500_falling", "tone_500.txt", dict(columns, **{"v(env_500)": 2 * idle - env_500}))
    write("bank_tone_500_falling", "centre_2k.txt", centre)

    # the run stops 60 ms in, before the 40 periods of tail
    cut = time <= 60e-3
    write("bank_tone_500_truncated", "tone_500.txt", {name: values[cut] for name, values in columns.items()})
    write("bank_tone_500_truncated", "centre_2k.txt", centre)


def bank_step_cases():
    time = np.linspace(0, 26e-3, 1301)
    after = time > 1e-3
    columns = {"time": time}
    # bp of each channel decays as 40 mV e^(-t/tau) onto a level 2 mV off
    # vcm: tau ln(40) to within 1 mV, 7.38, 3.69 and 1.84 ms
    for channel, tau in zip(BANK, (2e-3, 1e-3, 0.5e-3)):
        bp = np.full_like(time, VCM)
        bp[after] = VCM + 0.002 + 0.04 * np.exp(-(time[after] - 1e-3) / tau)
        lp = np.full_like(time, VCM - 0.004)
        lp[after] = VCM + 0.050 - 0.054 * np.exp(-(time[after] - 1e-3) / tau)
        columns[f"v(bp_{channel})"] = bp
        columns[f"v(lp_{channel})"] = lp
    write("bank_step_known", "step.txt", columns)

    # the same step falling: the ring-down does not depend on its sign
    falling = {name: (2 * VCM - values if name != "time" else values) for name, values in columns.items()}
    write("bank_step_falling", "step.txt", falling)

    cut = time <= 20e-3
    write("bank_step_truncated", "step.txt", {name: values[cut] for name, values in columns.items()})


def bank_overload_cases():
    time = np.linspace(0, 21e-3, 1051)
    tone = time > 1e-3
    bp = VCM + 0.25 * np.sin(2 * np.pi * 1e3 * (time - 1e-3)) * tone
    columns = {"time": time, "v(bp_1k)": bp}
    taps = [f"{ota}_{channel}" for channel in ("500", "2k") for ota in ("in", "q", "fb", "i", "pk")]
    # 10 nA idle in every tap, OTA_Q of ch2k 0.6 % down during the tone with a
    # 1 kHz ripple of whole periods, the others 0.2 % up
    for tap in taps:
        current = np.full_like(time, 10e-9)
        shift = -0.006 if tap == "q_2k" else 0.002
        current[tone] *= 1 + shift + 0.01 * np.sin(2 * np.pi * 1e3 * (time[tone] - 1e-3))
        columns[f"i(vtap_{tap})"] = current
    write("bank_overload_known", "overload.txt", columns)

    # the ammeters the wrong way round, so every idle current is negative
    write("bank_overload_reversed", "overload.txt",
          {name: (-values if name.startswith("i(") else values) for name, values in columns.items()})

    # the tone did not reach the bank: bp_1k stays at its idle level
    write("bank_overload_no_tone", "overload.txt", dict(columns, **{"v(bp_1k)": np.full_like(time, VCM)}))

    cut = time <= 15e-3
    write("bank_overload_truncated", "overload.txt", {name: values[cut] for name, values in columns.items()})


# ---------------------------------------------------------------- modes
MODE_IDLE = {"500": -0.012, "1k": 0.007, "2k": 0.030}
MODE_TRIPS = {"500": (-0.070, 0.066), "1k": (-0.055, 0.080), "2k": (-0.090, 0.041)}
MODE_DELAY = 40e-6


def trim_ramp(time):
    """The common ramp of the modes_trim deck, in volts against idle."""
    points = [(0, 0), (0.2e-3, 0), (1.0e-3, -0.16), (2.7e-3, 0.01), (4.4e-3, -0.16),
              (7.6e-3, 0.16), (9.3e-3, -0.01)]
    return np.interp(time, *zip(*points))


def modes_trim_cases():
    time = np.arange(0, 9.3e-3 + 1e-9, 5e-6)
    ramp = trim_ramp(time)
    late = trim_ramp(time - MODE_DELAY)
    columns = {"time": time}
    outputs = {}
    for channel, idle in MODE_IDLE.items():
        low, high = MODE_TRIPS[channel]
        hold = np.full_like(time, VCM + idle)
        columns[f"v(env_{channel})"] = hold + ramp
        columns[f"v(hold_{channel})"] = hold
        # a steep comparator that follows the ramp after a fixed decision time
        trip = np.where(time < 4.4e-3, low, high)
        outputs[channel] = 1.8 / (1 + np.exp(np.clip(-(late - trip) / 1e-4, -60, 60)))
    for channel in MODE_IDLE:
        columns[f"v(cmp_{channel})"] = outputs[channel]
    columns["v(vcm)"] = np.full_like(time, VCM)
    columns["v(vdd)"] = np.full_like(time, 1.8)
    write("modes_trim_known", "modes_trim.txt", columns)

    inverted = dict(columns, **{f"v(cmp_{c})": 1.8 - outputs[c] for c in MODE_IDLE})
    write("modes_trim_inverted", "modes_trim.txt", inverted)
    cut = time <= 6e-3
    write("modes_trim_truncated", "modes_trim.txt", {name: values[cut] for name, values in columns.items()})


def modes_supply_cases():
    time = np.arange(0, 26e-3 + 1e-9, 50e-6)
    columns = {"time": time}
    windows = [(0, 2e-3, 1.10e-6), (2e-3, 8e-3, 300e-9), (8e-3, 14e-3, 330e-9),
               (14e-3, 20e-3, 390e-9), (20e-3, 26.1e-3, 12e-9)]
    supply = np.zeros_like(time)
    for start, stop, current in windows:
        supply[(time >= start) & (time < stop)] = -current
    columns["i(vdd)"] = supply
    for channel, current in zip(BANK, (12e-9, 13e-9, 14e-9)):
        columns[f"i(vcmpdd{channel})"] = np.full_like(time, current)
    # with the switches in, OTA_FB of ch1k carries 0.4 % less than shorted,
    # OTA_Q of ch2k 0.1 % more, the comparator tap of ch500 0.05 % less
    shifts = {("fb", "1k"): -0.004, ("q", "2k"): 0.001, ("cmp", "500"): -0.0005}
    shorted = (time >= 0.8e-3) & (time < 1.9e-3)
    for channel in BANK:
        for ota in ("in", "q", "fb", "i", "pk", "cmp"):
            full = 5e-9 if ota == "cmp" else 10e-9
            current = np.full_like(time, full * (1 + shifts.get((ota, channel), 0.0)))
            current[shorted] = full
            columns[f"i(vtap_{ota}_{channel})"] = current
    write("modes_supply_known", "modes_supply.txt", columns)
    cut = time <= 15e-3
    write("modes_supply_truncated", "modes_supply.txt", {name: values[cut] for name, values in columns.items()})


MODE_SETTLE = {"500": (0.030, 8e-3), "1k": (-0.020, 4e-3), "2k": (0.050, 2e-3)}


def modes_enable_cases():
    time = np.arange(0, 110e-3 + 1e-9, 100e-6)
    late = np.clip(time - 40e-3, 0, None)
    columns = {"time": time}
    for channel, (step, tau) in MODE_SETTLE.items():
        final = VCM + MODE_IDLE[channel]
        env = np.where(time < 40e-3, 0.05, final + step * np.exp(-late / tau))
        columns[f"v(env_{channel})"] = env
    for node, sign in (("bp", 1), ("lp", -1)):
        for number, channel in enumerate(BANK):
            columns[f"v({node}_{channel})"] = np.full_like(time, VCM + sign * 0.002 * (number + 1))
    columns["v(vcm)"] = np.full_like(time, VCM)
    write("modes_enable_known", "modes_enable.txt", columns)

    drifting = dict(columns, **{"v(env_1k)": columns["v(env_1k)"] + 0.2 * np.clip(time - 90e-3, 0, None)})
    write("modes_enable_drifting", "modes_enable.txt", drifting)


def modes_change_cases():
    time = np.arange(0, 42e-3 + 1e-9, 20e-6)
    tone = np.sin(2 * np.pi * 500 * (time - 1e-3)) * (time > 1e-3)
    bump = lambda at, height, tau: height * np.clip(time - at, 0, None) / tau * np.exp(1 - np.clip(time - at, 0, None) / tau)
    vcm = VCM + bump(21.5e-3, 0.0012, 0.3e-3) - bump(31.5e-3, 0.0007, 0.3e-3)
    env = vcm + 0.015 + 0.002 * np.sin(2 * np.pi * 2000 * time) + bump(21.5e-3, 0.0009, 1e-3) + bump(31.5e-3, 0.0004, 1e-3)
    columns = {"time": time, "v(env_2k)": env, "v(env_500)": VCM + 0.09 * np.clip(time / 20e-3, 0, 1),
               "v(bp_500)": VCM + 0.1 * tone, "v(vcm)": vcm}
    write("modes_change_known", "modes_change.txt", columns)

    # ch500 turned off at a zero crossing of its band, where it moves no charge
    early = dict(columns, **{"v(bp_500)": VCM + 0.1 * np.sin(2 * np.pi * 500 * (time - 1.5e-3)) * (time > 1.5e-3)})
    write("modes_change_zero", "modes_change.txt", early)


# ---------------------------------------------------------------- comparator block
CMP_TRIPS = {0: -0.0740, 1: -0.0732, 63: -0.0315, 64: -0.0308, 127: -0.0002, 128: 0.0003,
             191: 0.0309, 192: 0.0321, 254: 0.0732, 255: 0.0741}
CMP_DELAY = 75e-6


def step_output(time, env, trip, delay):
    late = np.interp(time - delay, time, env)
    return 1.8 / (1 + np.exp(np.clip(-(late - trip) / 1e-4, -60, 60)))


def cmp_trim_cases():
    time = np.arange(0, 96.5e-3 + 1e-9, 20e-6)
    points = [(0, -0.104)]
    trip = np.zeros_like(time)
    for number, (code, level) in enumerate(CMP_TRIPS.items()):
        start = number * 6.4e-3
        points += [(start + 1e-6, level - 0.03), (start + 0.2e-3, level - 0.03), (start + 3.2e-3, level + 0.03),
                   (start + 6.2e-3, level - 0.03), (start + 6.4e-3, level - 0.03)]
        trip[time >= start] = level
    points += [(64.001e-3, -0.02), (64.5e-3, -0.02), (80.5e-3, 0.06), (96.5e-3, -0.02)]
    env = VCM + np.interp(time, *zip(*points))
    muted = time < 64e-3
    output = step_output(time, env - VCM, trip, CMP_DELAY)
    # threshold 34 mV over code 128's muted trip, 13 mV of hysteresis
    late = np.interp(time - CMP_DELAY, time, env - VCM)
    rising = late > CMP_TRIPS[128] + 0.034
    falling = (late < CMP_TRIPS[128] + 0.021) & (time > 80.5e-3)
    state = np.where(time < 80.5e-3, rising, ~falling)
    output = np.where(muted, output, 1.8 * state)
    columns = {"time": time, "v(env)": env, "v(out)": output, "v(vdd)": np.full_like(time, 1.8),
               "v(vcm)": np.full_like(time, VCM)}
    write("cmp_trim_known", "cmp_trim.txt", columns)
    write("cmp_trim_swapped", "cmp_trim.txt", dict(columns, **{"v(out)": 1.8 - output}))


CMP_DRIFT = {235: (-0.0012, 0.0031), 280: (0.0004, -0.0006), 325: (0.0021, -0.0047)}


def cmp_drift_cases():
    time = np.arange(0, 7.6e-3 + 1e-9, 10e-6)
    ramp = np.interp(time, [0, 0.1e-3, 1.6e-3, 4.6e-3, 7.6e-3], [0, 0, -0.015, 0.015, -0.015])
    for target, (cold, hot) in CMP_DRIFT.items():
        level = target * 1e-3 - VCM
        for temperature, move in ((27, 0.0), (0, cold), (70, hot)):
            trip = level - 0.0004 + move
            output = step_output(time, level + ramp, trip, 60e-6)
            write("cmp_drift_known", f"cmp_drift_{temperature}_{target}",
                  {"time": time, "v(env)": VCM + level + ramp, "v(out)": output,
                   "v(vdd)": np.full_like(time, 1.8), "v(vcm)": np.full_like(time, VCM)})


if __name__ == "__main__":
    ac_cases()
    gm_cases()
    hd3_cases()
    burst_cases()
    ringdown_cases()
    startup_cases()
    peak_step_cases()
    bank_ac_cases()
    bank_startup_cases()
    tree_startup_cases()
    bank_tone_cases()
    bank_step_cases()
    bank_overload_cases()
    modes_trim_cases()
    modes_supply_cases()
    modes_enable_cases()
    modes_change_cases()
    cmp_trim_cases()
    cmp_drift_cases()
