# ----------------------------------------------------------------------------
# test_stick.py  Stick parser and compiler
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from idulc.layers import number
from idulc.stick import StickError, compile_file, main

CASES = Path(__file__).parent / "cases" / "stick"
CELLS = Path(__file__).parent.parent / "cells"


def region(layout, name, purpose=0):
    index = layout.find_layer(*number(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def test_inverter_compiles():
    layout = compile_file(CASES / "inverter.stick")
    cell = layout.top_cell()
    assert cell.name == "test_inverter"
    assert cell.bbox() == db.Box(0, 0, 80000, 11340)
    assert region(layout, "GatPoly").count() == 1
    assert (region(layout, "GatPoly") & region(layout, "Activ")).count() == 2
    assert not region(layout, "NWell").is_empty()
    assert region(layout, "ThickGateOx").is_empty()
    labels = {shape.text.string for shape in cell.shapes(layout.find_layer(10, 25)).each()}
    assert labels == {"A", "Y"}


@pytest.mark.parametrize("cell", sorted(path.name for path in CELLS.iterdir() if path.is_dir()))
def test_library_cells_compile(cell):
    layout = compile_file(CELLS / cell / f"{cell}.stick")
    assert layout.top_cell().name == cell


@pytest.mark.parametrize("case, message", [
    ("garbled_line.stick", r"garbled_line.stick:3: m1 takes"),
    ("unknown_statement.stick", r"unknown_statement.stick:3: unknown statement"),
    ("no_cell.stick", r"no_cell.stick:1: strip before the cell"),
    ("even_columns.stick", r"even_columns.stick:2: .*odd number"),
    ("missing.stick", r"no such stick file"),
])
def test_garbled_input_names_its_line(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("column_off_grid.stick", r"column_off_grid.stick:2: x 2.30 is off the vertical grid"),
    ("strap_off_grid.stick", r"strap_off_grid.stick:3: y 5.70 is off the horizontal grid"),
    ("metal2_off_grid.stick", r"metal2_off_grid.stick:2: x 4.26 is off the vertical grid"),
])
def test_off_grid_fails(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("short.stick", "A and B touch on Metal1"),
    ("stray_poly.stick", "poly crosses diffusion outside a gate"),
    ("well_margin.stick", "n-well of VDDL comes within 0.90 um"),
    ("well_space.stick", "closer than NW.b1"),
    ("oxide_over_lv.stick", "thick oxide around the hv devices covers an lv device"),
    ("gate_contact_near.stick", "within Cnt.e"),
])
def test_bad_geometry_fails(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


def test_command_line(tmp_path):
    assert main([str(CASES / "inverter.stick"), str(tmp_path / "inverter.gds")]) == 0
    assert (tmp_path / "inverter.gds").stat().st_size > 0
    assert main([str(CASES / "short.stick"), str(tmp_path / "short.gds")]) == 1
    assert not (tmp_path / "short.gds").exists()
    assert main([]) == 2
