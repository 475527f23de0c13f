# ----------------------------------------------------------------------------
# test_spice.py  Deck composition, ngspice runs and figure reading
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from idulc import cells, spice
from idulc.spice import SpiceError

CASES  = Path(__file__).parent / "cases" / "spice"
CORNER = cells.Corner("typ", "tt", 25.0, 1.2, 3.3, 0.0)


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_are_read():
    found = spice.figures(read("good.log"), ["rise_ps", "fall_ps"], 25.0)
    assert found == {"rise_ps": 3.963967e-10, "fall_ps": 4.179631e-10}


def test_every_value_is_kept():
    assert spice.values(read("good.log"))["power_uw"] == [85.12, 87.34]


@pytest.mark.parametrize("log, names, message", [
    ("failed.log",  ["rise_ps", "fall_ps"], "fall_ps failed"),
    ("garbled.log", ["rise_ps"],            "figure rise_ps is garbled"),
    ("garbled.log", ["fall_ps"],            "figure fall_ps is garbled"),
    ("nan.log",     ["rise_ps"],            "figure rise_ps is garbled"),
    ("good.log",    ["delay_ps"],           "no figure delay_ps"),
    ("good.log",    ["power_uw"],           "figure power_uw 2 times"),
])
def test_missing_failed_or_garbled_figure_fails(log, names, message):
    with pytest.raises(SpiceError, match=message):
        spice.figures(read(log), names)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_compose_puts_parameters_last():
    deck = spice.compose(CORNER, "title\n.param vdd=9\nV1 a 0 {vdd}\n.end", ["cell.spice"], vddh=3.6, temp=125)
    lines = deck.split("\n")
    assert lines[1].endswith("cornerMOSlv.lib mos_tt") and lines[2].endswith("cornerMOShv.lib mos_tt")
    assert ".temp 125" in lines
    assert lines.index(".param vdd=9") < lines.index(".param vdd=1.2")
    assert ".param vddh=3.6" in lines and ".param vbb=0" in lines
    assert lines.count(".end") == 1 and "title" not in deck


def test_unknown_process_fails():
    with pytest.raises(SpiceError, match="nokit"):
        spice.models("nokit")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_analysis_at_another_temperature_fails():
    with pytest.raises(SpiceError, match="ran at 25 C, not 125 C"):
        spice.figures(read("good.log"), ["rise_ps"], 125.0)


def test_run_reads_a_figure(tmp_path):
    deck = spice.compose(CORNER, "t\nV1 a 0 {vddh}\nR1 a 0 1k\n.op\n.control\nrun\necho current_a = $&i(V1)\n.endc")
    text = spice.run(deck, tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (tmp_path / "run" / "run.log").exists()
    assert spice.values(text)["current_a"][-1] == pytest.approx(-3.3e-3)


def test_run_error_fails(tmp_path):
    deck = spice.compose(CORNER, "t\nV1 a 0 {nothing}\nR1 a 0 1k\n.op")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path / "run")
