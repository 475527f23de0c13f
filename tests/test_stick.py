# ----------------------------------------------------------------------------
# test_stick.py  Stick parser and compiler
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as db
import pytest

from idulc import invariants, rules, stick
from idulc.layers import number
from idulc.stick import StickError, compile_file, main

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stick"
CELLS = ROOT / "cells"
TOOLS = ROOT / ".venv" / "tools" / "bin" / "python"
HDL21 = ROOT / ".venv" / "hdl21" / "bin" / "python"
LEFT  = shutil.ignore_patterns("build", ".venv", ".git", ".pytest_cache", "__pycache__")
KIT   = (invariants.IO_LEF, rules.RULE_FILE, rules.EXTRA_DECK)
CELL  = "idulc_levelup_1"
BUILT = (f"build/gds/{CELL}.gds", f"build/lef/{CELL}.lef", "build/lef/idulc_site.lef")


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
    ("short.stick", r"short.stick:4: A and B touch on Metal1 near \(4.250, 5.670\), B drawn at line 5"),
    ("stray_poly.stick", r"stray_poly.stick:3: poly crosses diffusion outside a gate"),
    ("well_margin.stick", r"well_margin.stick:2: the n-well of VDDL comes within 0.90 um"),
    ("well_space.stick", r"well_space.stick:3: .* closer than NW.b1, the n-well of VDDL drawn at line 2"),
    ("oxide_over_lv.stick", r"oxide_over_lv.stick:2: the thick oxide around the hv devices covers an lv device, "
                            r"the nearest hv device drawn at line 3"),
    ("gate_contact_near.stick", r"gate_contact_near.stick:2: .*within Cnt.e"),
    ("activ_outside.stick", r"activ_outside.stick:3: Activ reaches outside the cell"),
    ("oxide_outside.stick", r"oxide_outside.stick:3: ThickGateOx reaches outside the cell"),
])
def test_bad_geometry_names_its_line(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


def test_thick_oxide_one_column_in_compiles():
    layout = compile_file(CASES / "oxide_inside.stick")
    assert region(layout, "ThickGateOx").bbox().left > 0


@pytest.mark.parametrize("case, message", [
    ("overlap_strip.stick", r"overlap_strip.stick:16: the strip overlaps the strip of line 3"),
    ("overlap_exact.stick", r"overlap_exact.stick:4: the strip overlaps the strip of line 3"),
    ("overlap_touching.stick", r"overlap_touching.stick:4: the strip overlaps the strip of line 3"),
    ("tie_on_strip.stick", r"tie_on_strip.stick:16: the tie overlaps the strip of line 3"),
])
def test_overlapping_diffusion_names_both_lines(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("gate_mark_no_y.stick", r"gate_mark_no_y.stick:3: 'A@' has no y after @"),
    ("reach_mark_no_y.stick", r"reach_mark_no_y.stick:3: 'Y>' has no y after >"),
])
def test_mark_without_position_fails(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("unnamed_strap.stick", r"unnamed_strap.stick:16: net YY is named by no device column, tie or pin"),
    ("unnamed_body.stick", r"unnamed_body.stick:4: net VDLL is named by no device column, tie or pin"),
])
def test_net_that_nothing_names_fails(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


def test_width_step_is_twice_the_kits_grid():
    assert stick.WIDTH_STEP == 2 * rules.grid()


@pytest.mark.parametrize("case, message", [
    ("width_off_grid.stick", r"width_off_grid.stick:3: width 1.005 is not a positive multiple of 0.010 um"),
    ("width_no_contact.stick", r"width_no_contact.stick:3: width 0.29 holds no contact"),
])
def test_bad_width_fails(case, message):
    with pytest.raises(StickError, match=message):
        compile_file(CASES / case)


def test_command_line(tmp_path):
    assert main([str(CASES / "inverter.stick"), str(tmp_path / "inverter.gds")]) == 0
    assert (tmp_path / "inverter.gds").stat().st_size > 0
    assert main([str(CASES / "short.stick"), str(tmp_path / "short.gds")]) == 1
    assert not (tmp_path / "short.gds").exists()
    assert main([]) == 2


# ----------------------------------------------------------------------------
# Kit files in the build
# ----------------------------------------------------------------------------

def copies(tmp_path):
    """A kit holding only the files that the invariant and rule tables read, and a tree to build."""
    kit = tmp_path / "kit"
    for path in KIT:
        copy = kit / path.relative_to(invariants.PDK_ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, copy)
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=LEFT, symlinks=True)
    return kit, tree


def make(tree, kit, *arguments):
    # Set STAMPS empty, so that make in the copy never touches an environment.
    environment = dict(os.environ, PDK_ROOT=str(kit))
    command = ["make", "--no-print-directory", "STAMPS=", f"TOOLS={TOOLS}", f"HDL21={HDL21}", *arguments]
    return subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)


def rewrite(path, text, tree):
    """Write TEXT to PATH with a modification time after every file built in TREE."""
    newest = max((tree / built).stat().st_mtime_ns for built in BUILT)
    path.write_text(text)
    while path.stat().st_mtime_ns <= newest:
        time.sleep(0.1)
        path.write_text(text)


def test_makefile_lists_the_kit_files_the_tables_read():
    environment = dict(os.environ, PDK_ROOT=str(invariants.PDK_ROOT))
    done = subprocess.run(["make", "--no-print-directory", "-s", "-f", "Makefile", "-f", "-", "kit-files"],
                          input="kit-files:\n\t@echo $(KIT_FILES)\n", cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(done.stdout.split()) == sorted(str(path) for path in KIT)


def test_kit_change_rebuilds_layout_and_lef(tmp_path):
    kit, tree = copies(tmp_path)

    # Build on the kit as it is
    done = make(tree, kit, *BUILT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert make(tree, kit, "-q", *BUILT).returncode == 0
    assert "SIZE 80.000 BY" in (tree / BUILT[1]).read_text()

    # Pad 90 um wide
    lef = kit / invariants.IO_LEF.relative_to(invariants.PDK_ROOT)
    text = lef.read_text()
    macro = re.search(rf"^MACRO {invariants.PAD_CELL}$.*?^END {invariants.PAD_CELL}$", text, re.M | re.S)
    wide = re.sub(r"SIZE 80\.000 BY", "SIZE 90.000 BY", macro.group(0), count=1)
    assert wide != macro.group(0)
    rewrite(lef, text[:macro.start()] + wide + text[macro.end():], tree)
    assert make(tree, kit, "-q", *BUILT).returncode == 1
    done = make(tree, kit, *BUILT)
    assert done.returncode == 0, done.stdout + done.stderr
    for path in BUILT[1:]:
        assert "SIZE 90.000 BY" in (tree / path).read_text()
    layout = db.Layout()
    layout.read(str(tree / BUILT[0]))
    assert layout.top_cell().bbox().width() == 90000

    # Rule values rewritten
    for path in KIT[1:]:
        assert make(tree, kit, "-q", *BUILT).returncode == 0
        rule_file = kit / path.relative_to(invariants.PDK_ROOT)
        rewrite(rule_file, rule_file.read_text(), tree)
        assert make(tree, kit, "-q", *BUILT).returncode == 1, path.name
        done = make(tree, kit, *BUILT)
        assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("path", KIT, ids=lambda path: path.name)
def test_missing_kit_file_fails_the_build(tmp_path, path):
    kit, tree = copies(tmp_path)
    (kit / path.relative_to(invariants.PDK_ROOT)).unlink()
    done = make(tree, kit, BUILT[0])
    assert done.returncode != 0
    assert path.name in done.stderr


# ----------------------------------------------------------------------------
# Minimum area and merged implants
# ----------------------------------------------------------------------------

def test_lone_via_grows_to_the_minimum_area():
    layout = compile_file(CASES / "area_lone_via.stick")
    metal1 = region(layout, "Metal1").merged()
    smallest = min(piece.area() for piece in metal1.each()) * 1e-6
    assert smallest >= float(rules.rule("M1.d"))
    assert metal1.space_check(int(rules.rule("M1.b") * 1000)).is_empty()
    metal2 = region(layout, "Metal2").merged()
    assert min(piece.area() for piece in metal2.each()) * 1e-6 >= float(rules.rule("M2.d"))


def test_hemmed_in_via_names_its_line():
    with pytest.raises(StickError, match=r"area_no_room.stick:3: Metal1 of A near \(2.250, 4.830\) "
                                         r"is under its minimum area and has no room to grow"):
        compile_file(CASES / "area_no_room.stick")


def test_close_pmos_strips_share_one_implant():
    layout = compile_file(CASES / "select_merge.stick")
    implant = region(layout, "pSD").merged()
    space = int(rules.rule("pSD.b") * 1000)
    assert implant.count() == 1
    assert implant.space_check(space).is_empty()
    assert implant.notch_check(space).is_empty()
