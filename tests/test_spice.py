# ------------------------------------------------------------------------------
# test_spice.py
# Deck preparation and failure detection of model bench runs
# ------------------------------------------------------------------------------

import pytest

from duiband import MeasurementError
from duiband.spice import prepare, run

DECK = """* divider deck
.include parts.spice
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
wrdata out.txt v(b)
.endc
.end
"""


def test_prepare_orders_includes_and_libraries(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    text = prepare(deck, [tmp_path / "header.spice"], [tmp_path / "law.osdi"]).splitlines()
    assert text[0] == "* divider deck"
    assert text[1] == f".include {tmp_path / 'header.spice'}"
    assert f".include {tmp_path / 'parts.spice'}" in text
    assert text[text.index(".control") + 1] == f"pre_osdi {tmp_path / 'law.osdi'}"


def test_run_writes_outputs(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace(".include parts.spice\n", ""))
    run(prepare(deck), tmp_path / "run", "deck", ["out.txt"])
    assert (tmp_path / "run" / "out.txt").is_file()


def test_run_fails_on_unknown_device(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace(".include parts.spice\n", "x1 a b nothing_here\n"))
    with pytest.raises(MeasurementError):
        run(prepare(deck), tmp_path / "run", "deck", ["out.txt"])


def test_run_fails_without_output(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace(".include parts.spice\n", "").replace("wrdata out.txt v(b)\n", ""))
    with pytest.raises(MeasurementError, match="no out.txt"):
        run(prepare(deck), tmp_path / "run", "deck", ["out.txt"])
