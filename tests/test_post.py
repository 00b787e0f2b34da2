# ------------------------------------------------------------------------------
# test_post.py
# Bench post-processing on the synthetic cases
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import postrun
from duiband import post
from postrun import fails, run

CASES = Path(__file__).resolve().parent / "cases"


def passes(capsys, bench, case):
    return postrun.passes(capsys, bench, CASES / case)


# ---------------------------------------------------------------- known answers
def test_ac_known(capsys):
    figures, _ = passes(capsys, "ac", "ac_f1000_q2")
    assert figures["f0_hz"] == pytest.approx(1000, rel=0.005)
    assert figures["q"] == pytest.approx(2.0, rel=0.01)
    assert figures["bp_idle_mv"] == pytest.approx(4.0)
    assert figures["lp_idle_mv"] == pytest.approx(-6.0)
    figures, _ = passes(capsys, "ac", "ac_f1250_q16")
    assert figures["f0_hz"] == pytest.approx(1250, rel=0.005)
    assert figures["q"] == pytest.approx(1.6, rel=0.01)


def test_gm_known(capsys):
    figures, _ = passes(capsys, "gm", "gm_dev675")
    assert figures["gm_dev_pct"] == pytest.approx(6.75, abs=0.05)
    assert figures["gm0_ns"] == pytest.approx(150, rel=0.002)


def test_hd3_known(capsys):
    figures, _ = passes(capsys, "hd3", "hd3_m40")
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.2)


def test_burst_known(capsys):
    figures, out = passes(capsys, "burst", "burst_typical")
    # attack 62 mV (1 - e^-5) less the ripple at the crest, over an idle 15 mV above vcm
    assert figures["env_1k_mv"] == pytest.approx(61.4, abs=0.2)
    assert figures["env_250_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["rej_250_db"] == pytest.approx(21.8, abs=0.1)
    assert figures["rej_4k_db"] == pytest.approx(26.3, abs=0.1)
    # linear release at 5 V/s from 61.4 mV to 5 mV over idle
    assert figures["release_ms"] == pytest.approx(11.3, abs=0.1)
    assert "lower bound" not in out


def test_burst_ripple_and_attack_known(capsys):
    figures, _ = passes(capsys, "burst", "burst_attack_3ms")
    assert figures["env_1k_mv"] == pytest.approx(62.0, abs=0.01)
    assert figures["ripple_1k_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["attack_1k_ms"] == pytest.approx(3.0, abs=0.02)
    # linear release at 5 V/s from 62 mV to 5 mV over idle
    assert figures["release_ms"] == pytest.approx(11.4, abs=0.05)


def test_burst_floor_zero_and_negative(capsys):
    figures, out = passes(capsys, "burst", "burst_floor")
    assert figures["env_4k_mv"] < 0
    assert figures["rej_250_db"] == pytest.approx(20 * 1.78834, abs=0.1)
    assert figures["rej_4k_db"] == figures["rej_250_db"]
    assert out.count("lower bound") == 2


def test_burst_exact_floor(capsys):
    figures, out = passes(capsys, "burst", "burst_exact_floor")
    assert figures["env_250_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["rej_250_db"] == pytest.approx(35.76, abs=0.1)
    # exactly 1 mV is a measured response, not one under the floor
    assert "lower bound" not in out


def test_ringdown_known(capsys):
    figures, _ = passes(capsys, "ringdown", "ringdown_3p6ms")
    assert 3.5 < figures["ringdown_ms"] < 3.7


def test_startup_known(capsys):
    figures, _ = passes(capsys, "startup", "startup_0p9ms")
    # slowest tap 0.3 ms, 3 time constants to 5 %
    assert figures["startup_ms"] == pytest.approx(0.3 * 2.9957, rel=0.01)


def test_peak_step_known(capsys):
    figures, _ = passes(capsys, "peak_step", "peak_step_9p5pct")
    assert figures["overshoot_pct"] == pytest.approx(9.48, abs=0.1)


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("bench, case, message", [
    ("ac", "ac_latched", "idles over 50 mV"),
    ("ac", "ac_edge", "edge of the sweep"),
    ("gm", "gm_inverted", "not positive"),
    ("gm", "gm_short", "does not cover"),
    ("hd3", "hd3_truncated", "does not cover"),
    ("burst", "burst_truncated", "truncated run"),
    ("burst", "burst_held", "by the end of the record"),
    ("burst", "burst_falling", "no attack"),
    ("ringdown", "ringdown_unsettled", "by the end of the record"),
    ("startup", "startup_garbled", "not a number"),
])
def test_bad_case_fails(capsys, bench, case, message):
    fails(capsys, bench, CASES / case, message)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_files_fail(capsys, tmp_path, bench):
    fails(capsys, bench, tmp_path, "")


def test_cut_line_fails(capsys, tmp_path):
    shutil.copy(CASES / "ac_f1000_q2" / "op.txt", tmp_path)
    lines = (CASES / "ac_f1000_q2" / "ac.txt").read_text().splitlines()
    lines[-1] = lines[-1][:20]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, "ac", tmp_path, "not a number")


def test_empty_file_fails(capsys, tmp_path):
    (tmp_path / "hd3.txt").write_text("")
    fails(capsys, "hd3", tmp_path, "empty")


def test_noise_table(capsys, tmp_path):
    (tmp_path / "noise.txt").write_text(
        " onoise_total onoise_total.m.xa.m1.1overf onoise_total.m.xa.m1 onoise_total.m.xb.m2"
        " onoise_total.m.xb.m2.id onoise_total_rsrc inoise_total\n"
        " 3.1e-04 1.9e-04 2.0e-04 1.0e-04 0.9e-04 0.5e-04 3.0e-04\n")
    code, figures, captured = run(capsys, "noise", tmp_path)
    assert code == 0
    assert figures == {"vn_uvrms": pytest.approx(310.0)}
    assert captured.out.index("m.xa.m1:") < captured.out.index("m.xb.m2:") < captured.out.index("rsrc:")
    assert "1overf" not in captured.out and ".id" not in captured.out


def test_headroom_worst_leg_in_both_orders(capsys, tmp_path):
    names = ["time", "v(bp)", "v(lp)"] + post.LEGS
    rows = [[0.0, 0.28, 0.28] + [0.3] * 10, [1e-3, 0.35, 0.20] + [0.3] * 10]
    rows[1][3] = 0.12
    for order in (rows, [rows[0], [rows[1][0], 0.2, 0.36] + rows[1][3:][::-1]]):
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in order) + "\n"
        (tmp_path / "headroom.txt").write_text(text)
        code, figures, _ = run(capsys, "headroom", tmp_path)
        assert code == 0
        assert figures["vsd_leg_min_mv"] == pytest.approx(120.0)
        assert min(figures["bp_low_v"], figures["lp_low_v"]) == pytest.approx(0.20)


def test_cases_match_generator(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    generate.HERE = tmp_path
    for name in dir(generate):
        if name.endswith("_cases"):
            getattr(generate, name)()
    for path in tmp_path.rglob("*.txt"):
        assert path.read_text() == (CASES / path.relative_to(tmp_path)).read_text(), path
