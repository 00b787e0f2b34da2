# ------------------------------------------------------------------------------
# model_bench.py
# Channel model fitted from block runs, against the transistors
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from duiband import MeasurementError
from duiband import fit
from duiband.ac import centre_and_q
from duiband.netlist import census, MIM
from duiband.post import Figures
from duiband.settle import envelope_response, level
from duiband.spice import prepare, run
from duiband.waveform import check_span, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
OSDI = [ROOT / "build" / "model" / f"{name}.osdi" for name in ("ota", "rectifier", "leak")]

VCM = 0.28
LAW_SPAN = 0.6
AC_FREQUENCY = 1e3
LAW_RAMP = (0.0, 60e-3)       # s, as in ota_blocks.sp
RAIL_RAMP = (63e-3, 123e-3)
INN_RAMP = (126e-3, 186e-3)
HELD = 1e-3                   # V, the gate that is not driven
DIVIDERS = (1, 2, 4)
TONE_START = 1e-3
TONE_END = 6e-3
IDLE_WINDOW = 0.5e-3
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


# ---------------------------------------------------------------- block runs
def ramp(time, span):
    return (time >= span[0] * (1 - 1e-9)) & (time <= span[1] * (1 + 1e-9))


def ota_parameters(folder, vdd):
    columns = [f"i_div{d}" for d in DIVIDERS]
    path = folder / "ota_sweeps.txt"
    time, vd, vn, vout, *currents = read_table(path, ["time", "vd", "vn", "vout"] + columns)
    check_span(path, time, 0.0, INN_RAMP[1], "time")
    inp_part, rail_part, inn_part = ramp(time, LAW_RAMP), ramp(time, RAIL_RAMP), ramp(time, INN_RAMP)
    if min(np.count_nonzero(part) for part in (inp_part, rail_part, inn_part)) < 5:
        raise MeasurementError(f"{path}: fewer than 5 points in a ramp")
    if np.max(np.abs(vn[inp_part])) > HELD or np.max(np.abs(vd[inn_part] + vn[inn_part])) > HELD:
        raise MeasurementError(f"{path}: the gate that is not driven leaves vcm during its ramp")
    rail = [vout[rail_part]] + [current[rail_part] for current in currents]
    gout = read_table(folder / "ota_gout.txt", ["vout"] + columns)
    names = [f"{kind}_div{d}" for d in DIVIDERS for kind in ("gm_re", "gm_im", "yinp_im")]
    inp = dict(zip(names, read_table(folder / "ota_ac_inp.txt", names, min_rows=1)))
    inn = dict(zip(DIVIDERS, read_table(folder / "ota_ac_inn.txt",
                                        [f"yinn_im_div{d}" for d in DIVIDERS], min_rows=1)))
    out = dict(zip(DIVIDERS, read_table(folder / "ota_ac_out.txt",
                                        [f"yout_im_div{d}" for d in DIVIDERS], min_rows=1)))

    otas = {}
    for index, divider in enumerate(DIVIDERS, start=1):
        name = f"ota_div{divider}"
        current = currents[index - 1]
        law_fit = fit.fit_ota_law((vd[inp_part], current[inp_part]), (vd[inn_part], current[inn_part]),
                                  VCM, LAW_SPAN)
        conductance, v0 = fit.output_conductance(gout[0], gout[index], VCM)
        rails = fit.fit_rails(rail[0], rail[index], law_fit["imax"], conductance, v0, vdd)
        fp, phase = fit.pole_from_phase(inp[f"gm_re_div{divider}"][0], inp[f"gm_im_div{divider}"][0],
                                        AC_FREQUENCY)
        # the two inputs are one pair, so one capacitance stands for both
        cin_p = fit.capacitance(inp[f"yinp_im_div{divider}"][0], AC_FREQUENCY, f"{name} inp")
        cin_n = fit.capacitance(inn[divider][0], AC_FREQUENCY, f"{name} inn")
        cout = fit.capacitance(-out[divider][0], AC_FREQUENCY, f"{name} out")
        gm_ac = math.hypot(inp[f"gm_re_div{divider}"][0], inp[f"gm_im_div{divider}"][0])
        otas[name] = dict(law_fit, **rails, gout=conductance, v0=v0, fp=fp, phase=phase,
                          cin=0.5 * (cin_p + cin_n), cout=cout, gm_ac=gm_ac)
    return otas


def hold_parameters(folder, temperature):
    ut = BOLTZMANN_OVER_Q * (temperature + 273.15)
    curves = []
    for millivolts in (250, 350, 450, 550):
        va, current = read_table(folder / f"rectifier_{millivolts}.txt", ["vr", "irect"])
        curves.append((millivolts / 1e3, va, current))
    rectifier = fit.fit_rectifier(curves, ut)

    # total discharge of env with rect at vss, less the rectifier's own
    # reverse current, which its law already carries
    env, discharge = read_table(folder / "release.txt", ["ve", "idis"])
    reverse = -fit.rectifier_current(0.0, env, rectifier["i0"], rectifier["n"], rectifier["m"], ut)
    used = env > 0
    leak = fit.fit_leak(env[used], -discharge[used] - reverse[used])

    (c_env,) = read_table(folder / "hold_ac_env.txt", ["yenv_im"], min_rows=1)
    (c_rect,) = read_table(folder / "hold_ac_rect.txt", ["yrect_im"], min_rows=1)
    return (rectifier, leak, fit.capacitance(c_env[0], AC_FREQUENCY, "peak_hold env"),
            fit.capacitance(c_rect[0], AC_FREQUENCY, "peak_hold rect"))


def mim_deck(sizes):
    lines = ["* cap_mim_m3_1 units of the channel, one of each size", ""]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vunit{index}  unit{index}  0  dc {VCM} ac 1",
                  f"xunit{index}  unit{index}  0  {MIM}  w={width:g} l={length:g}"]
    columns = [f"y{index}" for index in range(len(sizes))]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set noaskquit", "ac lin 2 1k 2k"]
    lines += [f"let y{index} = -imag(i(vunit{index}))" for index in range(len(sizes))]
    lines += [f"wrdata mim_ac.txt {' '.join(columns)}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n", columns


def node_capacitors(folder, header, channel):
    """MIM of each distinct size simulated at the corner and counted by its
    instances, plus the plain capacitors of the netlist, on bp and lp."""
    sizes = sorted({(width, length) for (_, width, length) in channel.mim})
    text, columns = mim_deck(sizes)
    deck = folder / "mim.sp"
    deck.write_text(text)
    run(prepare(deck, [header]), folder, "mim_run", ["mim_ac.txt"])
    values = read_table(folder / "mim_ac.txt", columns, min_rows=1)
    unit = {size: fit.capacitance(value[0], AC_FREQUENCY, f"MIM {size}") for size, value in zip(sizes, values)}

    totals = {}
    for node in ("bp", "lp"):
        mim = sum(count * unit[(width, length)]
                  for (where, width, length), count in channel.mim.items() if where == node)
        if mim <= 0:
            raise MeasurementError(f"netlist: no cap_mim_m3_1 on {node}")
        totals[node] = mim + channel.plain.get(node, 0.0)
    return totals, unit


def ota_load(channel, otas, node):
    """Input and output capacitance of the OTAs whose ports sit on a node."""
    total = 0.0
    for cell, ports in channel.blocks:
        if cell in otas:
            total += otas[cell]["cin"] * sum(ports[pin] == node for pin in ("inp", "inn"))
            total += otas[cell]["cout"] * (ports["out"] == node)
    return total


# ---------------------------------------------------------------- model cards
def model_cards(otas, rectifier, leak, capacitors):
    lines = ["* Channel model parameters fitted by duiband.model_bench", ""]
    for name, ota in otas.items():
        keys = ("gm0", "b", "c", "imax", "depth_p", "knee_p", "width_p", "depth_n", "knee_n", "width_n",
                "vcm", "fp", "gout", "v0", "vlo", "vhi", "cin", "cout")
        lines.append(f".model {name}_law duiband_ota " + " ".join(f"{key}={ota[key]:.6g}" for key in keys))
    lines.append(f".model rectifier_law duiband_rectifier i0={rectifier['i0']:.6g} "
                 f"n={rectifier['n']:.6g} m={rectifier['m']:.6g}")
    lines.append(f".model leak_law duiband_leak il={leak['il']:.6g} vl={leak['vl']:.6g} gl={leak['gl']:.6g}")
    lines.append("")
    lines += [f".param {name} = {value:.6g}" for name, value in capacitors.items()]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- channel and peak detector
def ac_figures(folder):
    frequency, magnitude = read_table(folder / "ac.txt", ["frequency", "bp_mag"])
    return centre_and_q(frequency, magnitude)


def tone_rise(folder):
    path = folder / "peak_tone.txt"
    time, env = read_table(path, ["time", "v(env)"])
    check_span(path, time, 0.0, TONE_END, "time")
    idle = level(time, env, TONE_START - IDLE_WINDOW, TONE_START)
    return envelope_response(time, env, TONE_END, 1e3, idle)


def bench(folder, header, netlist, temperature, vdd):
    missing = [str(path) for path in OSDI if not path.is_file()]
    if missing:
        raise MeasurementError(f"compiled model missing ({', '.join(missing)}); run make model")
    figures = Figures()
    blocks = folder / "blocks"

    # block runs at the corner
    run(prepare(BENCHES / "ota_blocks.sp", [header, netlist]), blocks, "ota_blocks",
        ["ota_sweeps.txt", "ota_gout.txt", "ota_ac_inp.txt", "ota_ac_inn.txt", "ota_ac_out.txt"])
    run(prepare(BENCHES / "peak_blocks.sp", [header, netlist]), blocks, "peak_blocks",
        [f"rectifier_{mv}.txt" for mv in (250, 350, 450, 550)] + ["release.txt", "hold_ac_env.txt",
                                                                  "hold_ac_rect.txt"])
    otas = ota_parameters(blocks, vdd)
    rectifier, leak, c_env, c_rect = hold_parameters(blocks, temperature)
    channel = census(ROOT / "spice")
    mim, units = node_capacitors(blocks, header, channel)
    capacitors = {
        "c1": mim["bp"],
        "c2": mim["lp"],
        "crect": channel.plain.get("xpeak.rect", 0.0) + c_rect,
        "chold": channel.plain.get("env", 0.0) + c_env,
    }
    cards = folder / "model_params.spice"
    cards.write_text(model_cards(otas, rectifier, leak, capacitors))

    # channel AC, transistors with the ac bench's own deck, then the model
    run(prepare(ROOT / "benches" / "ac.sp", [header, netlist]), folder / "channel", "ac",
        ["op.txt", "ac.txt"])
    f0, q = ac_figures(folder / "channel")
    run(prepare(BENCHES / "channel_ac.sp", [header, cards], OSDI), folder / "channel_model", "ac",
        ["op.txt", "ac.txt"])
    f0_model, q_model = ac_figures(folder / "channel_model")

    # peak detector alone
    run(prepare(BENCHES / "peak_tone.sp", [header, netlist]), folder / "peak", "peak_tone",
        ["peak_tone.txt"])
    run(prepare(BENCHES / "peak_tone_model.sp", [header, cards], OSDI), folder / "peak_model",
        "peak_tone", ["peak_tone.txt"])
    rise, rise_model = tone_rise(folder / "peak"), tone_rise(folder / "peak_model")

    # agreement
    figures.add("f0_err_pct", 100 * abs(f0_model - f0) / f0)
    figures.add("q_err_pct", 100 * abs(q_model - q) / q)
    figures.add("env_err_pct", 100 * abs(rise_model - rise) / rise)
    figures.add("f0_hz", f0)
    figures.add("f0_model_hz", f0_model)
    figures.add("q", q)
    figures.add("q_model", q_model)
    figures.add("env_rise_mv", 1e3 * rise)
    figures.add("env_rise_model_mv", 1e3 * rise_model)

    # node capacitance against Gm / (2 pi f0) of the transistor run
    c_bp = capacitors["c1"] + ota_load(channel, otas, "bp")
    c_lp = capacitors["c2"] + ota_load(channel, otas, "lp")
    figures.add("c_bp_pf", 1e12 * c_bp)
    figures.add("c_lp_pf", 1e12 * c_lp)
    figures.add("c_mean_pf", 1e12 * math.sqrt(c_bp * c_lp))
    figures.add("c_from_f0_pf", 1e12 * otas["ota_div2"]["gm0"] / (2 * math.pi * f0))
    for (width, length), value in units.items():
        figures.add(f"mim_{width:g}um_ff".replace(".", "p"), 1e15 * value)

    # fitted parameters
    for name, ota in otas.items():
        tag = name.replace("ota_", "")
        figures.add(f"{tag}_gm0_ns", 1e9 * ota["gm0"])
        figures.add(f"{tag}_gm_1k_ns", 1e9 * ota["gm_ac"])
        figures.add(f"{tag}_gm0_inp_ns", 1e9 * ota["slope_inp"])
        figures.add(f"{tag}_gm0_inn_ns", 1e9 * ota["slope_inn"])
        figures.add(f"{tag}_b_v2", ota["b"])
        figures.add(f"{tag}_c_v", ota["c"])
        figures.add(f"{tag}_a3_na_v3", 1e9 * ota["a3"])
        figures.add(f"{tag}_a5_na_v5", 1e9 * ota["a5"])
        figures.add(f"{tag}_imax_na", 1e9 * ota["imax"])
        figures.add(f"{tag}_plateau_inp_na", 1e9 * ota["plateau_inp"])
        figures.add(f"{tag}_plateau_inn_na", 1e9 * ota["plateau_inn"])
        for gate, pin in (("p", "inp"), ("n", "inn")):
            figures.add(f"{tag}_{pin}_squeeze_pct", ota[f"squeeze_{gate}_pct"])
            figures.add(f"{tag}_{pin}_leg_depth_pct", 100 * ota[f"depth_{gate}"])
            if gate in ota["fitted"]:
                figures.add(f"{tag}_{pin}_leg_knee_v", ota[f"knee_{gate}"])
                figures.add(f"{tag}_{pin}_leg_width_mv", 1e3 * ota[f"width_{gate}"])
            else:
                figures.note(f"note: {name} loses {ota[f'squeeze_{gate}_pct']:.2f} % with {pin} up to "
                             f"{LAW_SPAN:g} V above vcm, under {100 * fit.LEG_FLOOR:g} %, so {pin} has no "
                             "leg factor")
        figures.add(f"{tag}_leg_rms_pct", ota["leg_rms_pct"])
        figures.add(f"{tag}_law_rms_pct", ota["law_rms_pct"])
        figures.add(f"{tag}_law_peak_pct", ota["law_peak_pct"])
        figures.add(f"{tag}_phase_1k_deg", ota["phase"])
        figures.add(f"{tag}_fp_khz", 1e-3 * ota["fp"])
        figures.add(f"{tag}_gout_ns", 1e9 * ota["gout"])
        figures.add(f"{tag}_v0_v", ota["v0"])
        figures.add(f"{tag}_vlo_mv", 1e3 * ota["vlo"])
        figures.add(f"{tag}_vhi_mv", 1e3 * ota["vhi"])
        figures.add(f"{tag}_rail_peak_pct", ota["rail_peak_pct"])
        figures.add(f"{tag}_cin_ff", 1e15 * ota["cin"])
        figures.add(f"{tag}_cout_ff", 1e15 * ota["cout"])
    figures.add("rectifier_i0_fa", 1e15 * rectifier["i0"])
    figures.add("rectifier_n", rectifier["n"])
    figures.add("rectifier_m", rectifier["m"])
    figures.add("rectifier_rms_ln", rectifier["rectifier_rms"])
    figures.add("leak_il_pa", 1e12 * leak["il"])
    figures.add("leak_vl_mv", 1e3 * leak["vl"])
    figures.add("leak_gl_ps", 1e12 * leak["gl"])
    figures.add("leak_rms_pct", leak["leak_rms_pct"])
    figures.add("c1_pf", 1e12 * capacitors["c1"])
    figures.add("c2_pf", 1e12 * capacitors["c2"])
    figures.add("crect_ff", 1e15 * capacitors["crect"])
    figures.add("chold_pf", 1e12 * capacitors["chold"])
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: model: corner environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        figures = bench(folder, header, netlist, temperature, vdd)
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
