# ----------------------------------------------------------------------------
# test_cells.py  Cell table and the corners file
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from idulc import cells
from idulc.cells import CellError

CASES = Path(__file__).parent / "cases" / "cells"


def test_locked_corners_are_read():
    names = [corner.name for corner in cells.corners()]
    assert names == ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C"]
    slow = cells.corner("slow_1p08V_3p00V_125C")
    assert (slow.process, slow.vddl, slow.vddh, slow.temp) == ("ss", 1.08, 3.0, 125.0)


def test_corner_volts():
    fast = cells.corners(CASES / "two.toml")[1]
    assert [fast.volts(net) for net in cells.SUPPLIES] == [1.32, 3.6, 0.0, 0.1]


@pytest.mark.parametrize("case", ["no_params.toml", "garbled.toml", "absent.toml"])
def test_bad_corners_file_fails(case):
    with pytest.raises(CellError):
        cells.corners(CASES / case)


def test_unknown_corner_and_cell_fail():
    with pytest.raises(CellError):
        cells.corner("nokit_corner")
    with pytest.raises(CellError):
        cells.cell("idulc_nothing")


def test_level_up_pins():
    cell = cells.cell("idulc_levelup_1")
    assert [(pin.name, pin.domain) for pin in cell.inputs] == [("A", "VDDL")]
    assert [(pin.name, pin.domain) for pin in cell.outputs] == [("Y", "VDDH")]
    assert cell.function == {"Y": "A"} and cell.shifter == "LH"
    with pytest.raises(CellError):
        cell.pin("B")
