# ----------------------------------------------------------------------------
# test_liberty_point.py  One Liberty point against a simulation of its own
# ----------------------------------------------------------------------------
# The typical Liberty's entry at the middle slew and the 45 fF load, both edges,
# delay and slew, against one copy of the cell in a deck of this test's own.
# The input starts high and falls first, the reverse of the characteriser's
# order, and the crossings are read from the waveform here, not by .meas.

import re
from pathlib import Path

import numpy as np
import pytest

from idulc import cells, spice

ROOT      = Path(__file__).resolve().parent.parent.parent
CELL      = "idulc_levelup_1"
CORNER    = cells.corner("typ_1p20V_3p30V_25C")
LIB       = ROOT / "build" / "lib" / f"idulc_{CORNER.name}.lib"
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
SLEW_NS   = 0.15
LOAD_PF   = 0.045
TOLERANCE = 0.02

FALL_AT, RISE_AT, END = 0.5e-9, 5.5e-9, 10.5e-9


# ----------------------------------------------------------------------------
# Liberty, read here with no help from idulc.liberty
# ----------------------------------------------------------------------------

def block(text, opening):
    """The text inside the braces that follow OPENING."""
    start = text.index("{", text.index(opening)) + 1
    depth, at = 1, start
    while depth:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    return text[start:at - 1]


def liberty_text(path):
    """The Liberty file at PATH without comments and line continuations."""
    assert path.is_file(), f"{path} is missing; run make build"
    return re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S).replace("\\\n", " ")


def entry(table, slew, load):
    """The value of a table's text at the index SLEW and LOAD."""
    slews = [float(word) for word in re.search(r'index_1\s*\("([^"]*)"', table)[1].split(",")]
    loads = [float(word) for word in re.search(r'index_2\s*\("([^"]*)"', table)[1].split(",")]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', table.split("values")[1])]
    return rows[slews.index(slew)][loads.index(load)]


def stated(kind):
    """The entry of KIND of the arc A to Y at the point, in ns."""
    output = block(block(liberty_text(LIB), f"cell ({CELL})"), "pin (Y)")
    timing = block(output, "timing ()")
    assert re.search(r'related_pin\s*:\s*"A"', timing), "the timing group of Y is not the arc from A"
    return entry(block(timing, f"{kind} ("), SLEW_NS, LOAD_PF)


# ----------------------------------------------------------------------------
# Simulation of the point
# ----------------------------------------------------------------------------

def crossing(time, volts, level, rising, after):
    """First time after AFTER at which VOLTS crosses LEVEL in the given direction."""
    above = volts >= level if rising else volts <= level
    for at in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        if time[at] > after:
            share = (level - volts[at - 1]) / (volts[at] - volts[at - 1])
            return time[at - 1] + share * (time[at] - time[at - 1])
    raise AssertionError(f"no crossing of {level} V after {after} s")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make build"
    folder = tmp_path_factory.mktemp("point")
    high, top = CORNER.vddl, CORNER.vddh
    ramp = SLEW_NS * 1e-9 / 0.6
    deck = "\n".join([
        "* one point of idulc_levelup_1",
        f"xcell in out low high 0 0 {CELL}",
        f"vlow low 0 {high}",
        f"vhigh high 0 {top}",
        f"vin in 0 pwl(0 {high} {FALL_AT} {high} {FALL_AT + ramp} 0 {RISE_AT} 0 {RISE_AT + ramp} {high})",
        f"cout out 0 {LOAD_PF}p",
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 1p {END} 0 1p",
        f"wrdata {folder / 'wave.txt'} v(in) v(out)",
        ".endc",
    ])
    spice.run(spice.compose(CORNER, deck, [NETLIST], title="point"), folder)
    data = np.loadtxt(folder / "wave.txt")
    time, source, output = data[:, 0], data[:, 1], data[:, 3]

    found = {}
    for edge, start in (("fall", FALL_AT), ("rise", RISE_AT)):
        rising = edge == "rise"
        middle = crossing(time, source, high / 2, rising, start)
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        found[f"cell_{edge}"] = (crossing(time, output, top / 2, rising, start) - middle) * 1e9
        found[f"{edge}_transition"] = (crossing(time, output, last * top, rising, start)
                                       - crossing(time, output, first * top, rising, start)) * 1e9
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, other", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise"),
                                         ("rise_transition", "fall_transition"), ("fall_transition", "rise_transition")])
def test_point_agrees_with_its_own_simulation(measured, kind, other):
    assert LIB.is_file(), f"{LIB} is missing; run make build"
    table, simulated = stated(kind), measured[kind]
    assert abs(table - simulated) <= TOLERANCE * simulated, f"{kind}: Liberty {table} ns, simulated {simulated:.6g} ns"

    # At this point the two delays lie near each other, so each must also be nearer its own edge.
    assert abs(table - simulated) < abs(stated(other) - simulated), f"{kind} is nearer the Liberty {other}"
