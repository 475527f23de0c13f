# ----------------------------------------------------------------------------
# test_power_up_hand.py  Power sequencing currents against plain operating points
# ----------------------------------------------------------------------------
"""The currents of the power sequencing bench, measured again in plain operating points.

static_na and vddl_off_vddh_na of idulc_levelup_1 come from operating points
seeded with the end of each case's transient. The deck
tests/cases/bench/power_up_levelup_static.sp measures the same currents in
plain operating points of one copy of the extracted netlist for each state.
With A high, with A low, and with VDDL and A at 0 V, so that static_na is the
higher of the first two. With VDDL at 0 V the cell's VDDL sense forces X to
VDDH from either input state, so every case of vddl_off_vddh_na settles in
the third state.

Each named corner is compared. A high draws more than A low at the typical
and slow corners, and less at the fast corner, so the higher state is taken
in both orders.

The two measurements agree within the six digits that ngspice prints, a
relative 2e-6 at each corner. They are held within 1 %, because ngspice
converges a current only to 0.1 % plus 1 pA, which is 0.9 % of the 0.109 nA
that VDDH draws with VDDL at 0 V at the typical corner. That still catches a
factor of 2. Each current must be at least 50 pA, fifty times that 1 pA, so
that the agreement is not one of two values lost in the solver's tolerance.
"""

from pathlib import Path

import pytest

from idulc import cells, results, spice

ROOT      = Path(__file__).resolve().parent.parent.parent
NETLIST   = ROOT / "build" / "extracted" / "idulc_levelup_1.spice"
DECK      = ROOT / "tests" / "cases" / "bench" / "power_up_levelup_static.sp"
CORNERS   = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C"]
FIGURES   = ["high_na", "low_na", "off_vddh_na", "high_y_v", "low_y_v", "off_y_v"]
TOLERANCE = 0.01
FLOOR_NA  = 0.05


def bench_figures(corner):
    """The figures of the power sequencing bench at CORNER, from signoff's run."""
    record = results.one("levelup_1_power_up", corner)
    assert (record["cell"], record["point"], record["corner"]) == ("idulc_levelup_1", corner, corner)
    return record["figures"]


@pytest.fixture(scope="module", params=CORNERS)
def states(request, tmp_path_factory):
    """The corner and the figures of the plain operating points there, one run a corner."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build"
    corner = cells.corner(request.param)
    text = spice.compose(corner, DECK.read_text(), [NETLIST], title="power_up_levelup_static of idulc_levelup_1")
    output = spice.run(text, tmp_path_factory.mktemp(corner.name))
    return corner, spice.figures(output, FIGURES, corner.temp)


def test_each_state_is_the_one_named(states):
    corner, figures = states
    assert figures["high_y_v"] == pytest.approx(corner.vddh, rel=1e-3)
    assert abs(figures["low_y_v"]) < 1e-3
    assert abs(figures["off_y_v"]) < 1e-3


def test_static_current_agrees_with_the_higher_input_state(states):
    corner, figures = states
    measured = bench_figures(corner.name)["static_na"]
    assert min(figures["high_na"], figures["low_na"], measured) >= FLOOR_NA
    assert measured == pytest.approx(max(figures["high_na"], figures["low_na"]), rel=TOLERANCE)


def test_vddh_current_with_vddl_off_agrees_with_its_state(states):
    corner, figures = states
    measured = bench_figures(corner.name)["vddl_off_vddh_na"]
    assert min(figures["off_vddh_na"], measured) >= FLOOR_NA
    assert measured == pytest.approx(figures["off_vddh_na"], rel=TOLERANCE)
