# ----------------------------------------------------------------------------
# test_invariants.py  Invariant table against the kit's pad LEF
# ----------------------------------------------------------------------------

import re
from decimal import Decimal
from pathlib import Path

import pytest

from idulc import invariants
from idulc.invariants import InvariantError
from idulc.rules import rule

CASES = Path(__file__).parent / "cases" / "invariants"


def kit_pad_width():
    text = invariants.IO_LEF.read_text()
    block = text[text.index("MACRO sg13g2_IOPadIn\n"):]
    return Decimal(re.search(r"SIZE\s+(\S+)\s+BY", block).group(1))


def test_pitch_is_the_pad_width():
    assert invariants.TABLE.pitch == kit_pad_width() == Decimal("80")


def test_pitch_divides_by_the_vertical_grid():
    assert invariants.TABLE.pitch % invariants.VERTICAL_PITCH == 0
    assert invariants.TABLE.vertical_tracks == 160


def test_height_divides_by_the_horizontal_grid():
    assert invariants.TABLE.height == Decimal("11.34")
    assert invariants.TABLE.height % invariants.HORIZONTAL_PITCH == 0
    assert invariants.TABLE.horizontal_tracks == 27


def test_pitch_just_off_the_grid_fails():
    with pytest.raises(InvariantError, match="vertical grid"):
        invariants.read(CASES / "off_grid.lef")


def test_height_just_off_the_grid_fails():
    with pytest.raises(InvariantError, match="horizontal grid"):
        invariants.Invariants(pitch=Decimal("80"), height=Decimal("11.35"))


@pytest.mark.parametrize("case, message", [
    ("missing.lef", "not found"),
    ("empty.lef", "no MACRO"),
    ("no_macro.lef", "no MACRO"),
    ("no_size.lef", "no SIZE"),
    ("garbled_size.lef", "unreadable SIZE"),
])
def test_bad_lef_fails_clearly(case, message):
    with pytest.raises(InvariantError, match=message):
        invariants.read(CASES / case)


def test_tracks():
    table = invariants.TABLE
    assert table.track_y(0) == Decimal("0.21")
    assert table.track_y(26) == Decimal("11.13")
    assert table.column_x(159) == Decimal("79.75")
    with pytest.raises(InvariantError):
        table.track_y(27)
    with pytest.raises(InvariantError):
        table.column_x(-1)


def test_supply_tracks_lie_inside_the_cell():
    table = invariants.TABLE
    half = invariants.SUPPLY_WIDTH / 2
    for net in invariants.SUPPLY_TRACKS:
        y = table.supply_y(net)
        assert half <= y <= table.height - half


def test_margins_meet_the_well_rules_across_an_abutment():
    assert 2 * invariants.NWELL_MARGIN == rule("NW.b1") == Decimal("1.8")
    assert 2 * invariants.NBULAY_MARGIN == rule("NBL.c")
    assert invariants.NBULAY_MARGIN + invariants.NWELL_MARGIN >= rule("NBL.d")


def test_rows_start_on_the_horizontal_grid():
    pad_height = Decimal("180")
    assert invariants.FIRST_ROW_Y % invariants.HORIZONTAL_PITCH == 0
    assert pad_height <= invariants.FIRST_ROW_Y < pad_height + invariants.HORIZONTAL_PITCH
    assert invariants.ROW_SEPARATION == invariants.STDCELL_ROW
