# ----------------------------------------------------------------------------
# test_universal_overdrive.py  Thin-oxide gate voltage of the universal converter
# ----------------------------------------------------------------------------
"""The thin-oxide gate voltage of idulc_universal_1 in its power sequencing bench.

The bench universal_1_power_up prints lv_gate_overdrive_v, the largest
voltage between the gate of an sg13_lv device and any other terminal of it,
over the whole transient of every case, less VDDL. Its cases include VDDL
ramped up after VDDH is up, in 1 us and in 1 ms (design review, R2). None
ramps VDDH with VDDL up, where a 1 us ramp takes the figure above MARGIN_V
(Library Description, section 6.3). No specification row reads the figure,
so this test judges it at each sign-off corner on the extracted netlist,
from the run of `signoff run signoff/central.toml`.

The figure must be at most MARGIN_V. The margin passes the 2 mV to 21 mV
that a supply ramp coupled onto a node in the first runs, on the schematic
netlist at the three corners and on the extracted netlist at the slow
corner, and fails any path from VDDH to a thin-oxide gate, which shows as
volts.

The figure must also be at least FLOOR_V, because an lv PMOS whose gate is
at VSS sees VDDL itself, so a lower figure means that the bench read no
device.
"""

from pathlib import Path

import pytest

from idulc import results

ROOT     = Path(__file__).resolve().parent.parent.parent
NETLIST  = ROOT / "build" / "extracted" / "idulc_universal_1.spice"
CORNERS  = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C"]
FIGURE   = "lv_gate_overdrive_v"
MARGIN_V = 0.05
FLOOR_V  = -1e-3


def bench_figure(corner):
    """The figure of the power sequencing bench at CORNER, from signoff's run."""
    record = results.one("universal_1_power_up", corner)
    assert (record["cell"], record["point"], record["corner"]) == ("idulc_universal_1", corner, corner)
    return record["figures"][FIGURE]


@pytest.mark.parametrize("corner", CORNERS)
def test_no_thin_oxide_gate_sees_more_than_vddl(corner):
    overdrive = bench_figure(corner)
    assert FLOOR_V <= overdrive <= MARGIN_V, f"{FIGURE} is {overdrive:.4f} V at {corner}"
