# ----------------------------------------------------------------------------
# test_release_point.py  YH release and capacitance against own simulations
# ----------------------------------------------------------------------------
# signoff does not simulate a three-state release or the capacitance of a
# three-state output, so each is compared here with a simulation of another
# form. The release delay and slew of S1 at the middle slew and 45 fF are
# read from the waveforms of two copies whose pulls are on from the start. The capacitance of
# the released YH is the mean of its small-signal capacitance over its
# swing, from AC analyses at five bias points.

import re
from pathlib import Path

import numpy as np
import pytest

from idulc import cells, spice
from test_liberty_point import block, crossing, entry, liberty_text

ROOT      = Path(__file__).resolve().parent.parent.parent
CELL      = "idulc_universal_1"
CORNER    = cells.corner("typ_1p20V_3p30V_25C")
LIB       = ROOT / "build" / "lib" / f"idulc_{CORNER.name}.lib"
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
SLEW_NS   = 0.15
LOAD_PF   = 0.045
PULL_OHMS = 100e3
TOLERANCE = 0.03

# The AC analysis sees the junctions at each bias, and the characteriser's
# ramp their mean, so the two agree only within a tenth.
CAPACITANCE_TOLERANCE = 0.10
BIASES                = 5
FREQUENCY             = 1e6

RELEASE_AT, END = 5e-9, 25e-9


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def release(kind):
    """The release entry KIND of S1 to YH at the point, in ns."""
    output = block(block(liberty_text(LIB), f"cell ({CELL})"), "pin (YH)")
    groups = [block(output[at:], "timing ()") for at in [match.start() for match in re.finditer(r"timing \(\)", output)]]
    chosen = [group for group in groups if re.search(r'related_pin\s*:\s*"S1"', group)
              and re.search(r"timing_type\s*:\s*three_state_disable", group)]
    assert len(chosen) == 1, f"{len(chosen)} release groups of S1 to YH"
    return entry(block(chosen[0], f"{kind} ("), SLEW_NS, LOAD_PF)


def yh_capacitance():
    output = block(block(liberty_text(LIB), f"cell ({CELL})"), "pin (YH)")
    return float(re.search(r"^\s*capacitance\s*:\s*([-+\d.eE]+)", output, re.M)[1])


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def copy_lines(name, al, s1, yh):
    """One copy of the cell with AH and S0 low, on the supplies low and high."""
    return [f"x{name} {al} 0 0 {s1} {yh} yl{name} low high 0 0 {CELL}", f"cyl{name} yl{name} 0 45f"]


def supplies():
    return [f"vlow low 0 {CORNER.vddl}", f"vhigh high 0 {CORNER.vddh}"]


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    """{cell_fall, cell_rise} of the release, in ns, from the waveforms of two copies."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make build"
    folder = tmp_path_factory.mktemp("release")
    high, top = CORNER.vddl, CORNER.vddh
    ramp = SLEW_NS * 1e-9 / 0.6
    lines = ["* release of idulc_universal_1", *supplies()]
    for level, target in ((1, "0"), (0, "high")):
        name = f"d{level}"
        lines += copy_lines(name, "low" if level else "0", "s1", f"yh{name}")
        lines += [f"c{name} yh{name} 0 {LOAD_PF}p", f"r{name} yh{name} {target} {PULL_OHMS:g}"]
    lines += [f"vs1 s1 0 pwl(0 {high} {RELEASE_AT} {high} {RELEASE_AT + ramp} 0)",
              ".option method=gear reltol=1e-4",
              ".control", f"tran 1p {END} 0 2p", f"wrdata {folder / 'wave.txt'} v(s1) v(yhd1) v(yhd0)", ".endc"]
    spice.run(spice.compose(CORNER, "\n".join(lines), [NETLIST], title="release"), folder)
    data = np.loadtxt(folder / "wave.txt")
    time, select, falling, rising = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # The slew is that of a straight ramp with the slope from a tenth to a fifth of the swing.
    middle = crossing(time, select, high / 2, False, RELEASE_AT)
    tenth  = {"fall": crossing(time, falling, 0.9 * top, False, RELEASE_AT), "rise": crossing(time, rising, 0.1 * top, True, RELEASE_AT)}
    fifth  = {"fall": crossing(time, falling, 0.8 * top, False, RELEASE_AT), "rise": crossing(time, rising, 0.2 * top, True, RELEASE_AT)}
    found  = {}
    for edge in ("fall", "rise"):
        found[f"cell_{edge}"] = (tenth[edge] - middle) * 1e9
        found[f"{edge}_transition"] = 6 * (fifth[edge] - tenth[edge]) * 1e9
    return found


@pytest.fixture(scope="module")
def small_signal(tmp_path_factory):
    """The mean small-signal capacitance of the released YH over its swing, in pF."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make build"
    folder = tmp_path_factory.mktemp("capacitance")
    biases = np.linspace(0, CORNER.vddh, BIASES)
    found = []
    for at, bias in enumerate(biases):
        lines = ["* capacitance of the released YH", *supplies(), *copy_lines("c", "0", "0", "yh"),
                 f"vyh yh 0 dc {bias:g} ac 1",
                 ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 "let farads = -imag(i(vyh)) / (2 * pi * frequency)", "print farads", ".endc"]
        text = spice.run(spice.compose(CORNER, "\n".join(lines), [NETLIST], title="capacitance"), folder / f"bias{at}")
        found.append(float(re.search(rf"farads\s*=\s*({spice.NUMBER})", text)[1]))
    return float(np.trapezoid(found, biases) / CORNER.vddh) / 1e-12


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])
def test_release_agrees_with_its_own_simulation(released, kind):
    table, simulated = release(kind), released[kind]
    assert abs(table - simulated) <= TOLERANCE * simulated, f"{kind}: Liberty {table} ns, simulated {simulated:.6g} ns"


def test_released_capacitance_agrees_with_small_signal(small_signal):
    table = yh_capacitance()
    assert abs(table - small_signal) <= CAPACITANCE_TOLERANCE * small_signal, \
        f"YH: Liberty {table} pF, small-signal mean {small_signal:.6g} pF"
