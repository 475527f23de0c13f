# ----------------------------------------------------------------------------
# test_lowest_vddl_search.py  Bisection of the lowest VDDL against the sweep
# ----------------------------------------------------------------------------
"""A second search of the lowest working VDDL, against the sweep deck.

Each run of tests/cases/bench/one_vddl.sp holds one VDDL, and Python judges
the same criterion as the sweep: Y at least 95 % of VDDH at the end of each
high half-period and at most 5 % at the end of each low one, for two whole
periods at 100 MHz with 45 fF. A bisection between a VDDL that fails and
the corner's VDDL finds the lowest working VDDL to 2 mV, at the typical corner on the
extracted netlist, and must agree with the sweep's figure within one sweep
step of 10 mV plus that 2 mV.
"""

from pathlib import Path

from bisection import bisect, full_swing
from idulc import cells, results, spice

ROOT       = Path(__file__).resolve().parent.parent.parent
DECK       = ROOT / "tests" / "cases" / "bench" / "one_vddl.sp"
NETLIST    = ROOT / "build" / "extracted" / "idulc_levelup_1.spice"
TYPICAL    = "typ_1p20V_3p30V_25C"
HIGHEST    = cells.corner(TYPICAL).vddl
FAILING    = 0.50
RESOLUTION = 0.002
SWEEP_STEP = 0.010


def works(vddl, folder):
    """Whether Y swings fully in every half-period at VDDL."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build"
    corner = cells.corner(TYPICAL)
    text = spice.compose(corner, DECK.read_text(), [NETLIST], vddl=vddl, title=f"one VDDL {vddl:.4f}")
    return full_swing(spice.run(text, folder / f"vddl_{vddl:.4f}"), corner.vddh, corner.temp)


def test_bisection_agrees_with_the_sweep(tmp_path):
    swept = results.one("levelup_1_lowest_vddl", "typ_1p20V_3p30V_25C")["figures"]["vddl_v"]
    failing, working = bisect(lambda vddl: works(vddl, tmp_path), FAILING, HIGHEST, RESOLUTION)
    print(f"sweep {swept:.3f} V, bisection {failing:.4f} V fails and {working:.4f} V works")
    assert abs(working - swept) <= SWEEP_STEP + RESOLUTION


def test_one_run_agrees_at_the_sweep_figure_and_a_step_below(tmp_path):
    swept = results.one("levelup_1_lowest_vddl", "typ_1p20V_3p30V_25C")["figures"]["vddl_v"]
    assert works(swept, tmp_path)
    assert not works(round(swept - SWEEP_STEP, 3), tmp_path)
