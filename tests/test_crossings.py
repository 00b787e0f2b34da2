# ------------------------------------------------------------------------------
# test_crossings.py
# Reading of judged row lines in the crossings record
# ------------------------------------------------------------------------------

from sweeps import crossings

F0_ROW = {"name": "centre_frequency_mismatch", "figure": "ac.f0_hz", "min": 750, "max": 1250,
          "samples": 30, "statistic": "3sigma", "unit": "Hz"}
GM_ROW = {"name": "gm_flatness", "figure": "gm.gm_dev_pct", "max": 10, "unit": "%"}
LEG_ROW = {"name": "leg_headroom", "figure": "headroom.leg_vsd_mv", "min": 100, "unit": "mV"}
STRETCH_ROW = {"name": "supply_current_stretch", "figure": "supply.i_ua", "max": 0.6,
               "unit": "uA", "stretch": True}


# ---------------------------------------------------------------- figures read
def test_3sigma_ends():
    lines = ["row centre_frequency_mismatch, met: 779.3994 Hz (at least 750, at most 1250) "
             "at slow_cold, 3sigma of 30 samples; 2 values from 779.4 to 869.65"]
    assert crossings.judge(F0_ROW, lines) == ("30", "779.4 to 869.65", "met", False)


def test_missed_row_fails():
    lines = ["row gm_flatness, missed: 27.851 % (at most 10) at tt"]
    assert crossings.judge(GM_ROW, lines) == ("-", "27.851", "missed", True)


def test_worst_sample():
    lines = ["row leg_headroom, met: 172.22 mV (at least 100) at slow_cold sample 9; "
             "10 values from 172.22 to 190.53"]
    assert crossings.judge(LEG_ROW, lines) == ("10", "172.22", "met", False)


def test_missed_stretch_does_not_fail():
    lines = ["row supply_current_stretch, missed: 0.71 uA (at most 0.6) at tt"]
    assert crossings.judge(STRETCH_ROW, lines)[2:] == ("missed (stretch)", False)


# ---------------------------------------------------------------- lines that can't be read
def test_absent_row_fails():
    lines = ["row quality_factor, met: 2.05 (at least 1.6, at most 2.4) at tt"]
    assert crossings.judge(GM_ROW, lines) == ("-", "none", "no figure", True)


def test_nan_figure_fails():
    lines = ["row gm_flatness, met: nan % (at most 10) at tt"]
    assert crossings.judge(GM_ROW, lines)[3] is True


def test_other_state_fails():
    lines = ["row gm_flatness, failed: 30 of 30 runs failed at tt"]
    assert crossings.judge(GM_ROW, lines)[2:] == ("failed", True)


def test_limits():
    assert crossings.limit(F0_ROW) == "750 to 1250 Hz"
    assert crossings.limit(GM_ROW) == "<= 10 %"
    assert crossings.limit(LEG_ROW) == ">= 100 mV"


# ---------------------------------------------------------------- schematic view
def test_schematic_view_named():
    lines = ["row gm_flatness, met on the schematic: 0.92 % (at most 10) at tt"]
    assert crossings.judge(GM_ROW, lines, schematic=True) == ("-", "0.92", "met", False)


def test_schematic_view_missing_fails():
    lines = ["row gm_flatness, met: 0.92 % (at most 10) at tt"]
    assert crossings.judge(GM_ROW, lines, schematic=True)[3] is True


def test_schematic_line_in_extracted_run_fails():
    lines = ["row gm_flatness, met on the schematic: 0.92 % (at most 10) at tt"]
    assert crossings.judge(GM_ROW, lines)[3] is True


# ---------------------------------------------------------------- model at the crossings
FIGURES = {"f0_hz": 866.9, "f0_model_hz": 860.8, "q": 2.033, "q_model": 2.004, "env_rise_mv": 94.92,
           "env_rise_model_mv": 95.02, "div1_inp_squeeze_pct": 11.43, "div1_inn_squeeze_pct": 11.45,
           "div1_law_rms_pct": 0.27}


def model_log(folder, crossing, text):
    path = folder / "model" / crossing / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_model_figures_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SCRATCH", tmp_path)
    model_log(tmp_path, "sf_1v62_0c", "".join(f"{key} = {value}\n" for key, value in FIGURES.items())
              + "note: ota_div1 loses 0.09 % with inp up to 0.6 V above vcm\n")
    assert crossings.model_figures("sf_1v62_0c") == FIGURES
    assert crossings.model_figures("tt") is None


def test_model_figures_garbled(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SCRATCH", tmp_path)
    model_log(tmp_path, "sf_1v62_0c", "f0_hz = 866.9\nq = 2.0x3\n")
    assert crossings.model_figures("sf_1v62_0c") is None


def test_agreement_without_logs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SCRATCH", tmp_path)
    model_log(tmp_path, "sf_1v62_0c", "".join(f"{key} = {value}\n" for key, value in FIGURES.items()))
    notes = []
    lines = crossings.agreement_lines(notes)
    assert len(notes) == len(crossings.CROSSINGS) - 1
    assert sum("failed" in line for line in lines) == len(crossings.CROSSINGS) - 1
    assert any(line.startswith("sf_1v62_0c") and "11.43 %" in line for line in lines)


def test_overload_tone_without_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SCRATCH", tmp_path)
    notes = []
    lines, misses = crossings.overload_tone(notes)
    assert misses == [] and len(notes) == 1 and "not the extracted layout" in notes[0]
    assert "failed" in lines[0]
