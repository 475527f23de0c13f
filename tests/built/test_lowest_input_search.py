# ----------------------------------------------------------------------------
# test_lowest_input_search.py  Bisection of the lowest input level
# ----------------------------------------------------------------------------
"""A second search of the lowest input level of idulc_leveldown_1.

Each run of tests/cases/bench/one_input.sp holds one high level of A, and
Python judges the same criterion as the sweep deck leveldown_1_lowest_input:
Y at least 95 % of VDDL at the end of each high half-period and at most 5 %
at the end of each low one, for two whole periods at 100 MHz with 45 fF. A
bisection between a level that fails and the corner's VDDH finds the lowest
working level to 2 mV, at the typical corner on the extracted netlist, and
must agree with the sweep's figure within one sweep step of 10 mV plus that
2 mV.
"""

import re
from pathlib import Path

from bisection import bisect, full_swing
from idulc import cells, results, spice

ROOT       = Path(__file__).resolve().parent.parent.parent
DECK       = ROOT / "tests" / "cases" / "bench" / "one_input.sp"
NETLIST    = ROOT / "build" / "extracted" / "idulc_leveldown_1.spice"
TYPICAL    = "typ_1p20V_3p30V_25C"
HIGHEST    = cells.corner(TYPICAL).vddh
FAILING    = 0.30
RESOLUTION = 0.002
SWEEP_STEP = 0.010


def deck(level):
    """The deck with A's high level set to LEVEL."""
    text, count = re.subn(r"(?m)^\.param level=\S+$", f".param level={level:.4f}", DECK.read_text())
    assert count == 1, f"{DECK} has no single .param level line"
    return text


def works(level, folder):
    """Whether Y swings fully in every half-period with A at LEVEL."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build"
    corner = cells.corner(TYPICAL)
    text = spice.compose(corner, deck(level), [NETLIST], title=f"one input level {level:.4f}")
    return full_swing(spice.run(text, folder / f"level_{level:.4f}"), corner.vddl, corner.temp)


def test_bisection_agrees_with_the_sweep(tmp_path):
    swept = results.one("leveldown_1_lowest_input", "typ_1p20V_3p30V_25C")["figures"]["input_v"]
    failing, working = bisect(lambda level: works(level, tmp_path), FAILING, HIGHEST, RESOLUTION)
    print(f"sweep {swept:.3f} V, bisection {failing:.4f} V fails and {working:.4f} V works")
    assert abs(working - swept) <= SWEEP_STEP + RESOLUTION


def test_one_run_agrees_at_the_sweep_figure_and_a_step_below(tmp_path):
    swept = results.one("leveldown_1_lowest_input", "typ_1p20V_3p30V_25C")["figures"]["input_v"]
    assert works(swept, tmp_path)
    assert not works(round(swept - SWEEP_STEP, 3), tmp_path)
