# ----------------------------------------------------------------------------
# test_lef.py  LEF writer from layout and netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from idulc import invariants
from idulc.lef import LefError, macro, main, site
from idulc.stick import compile_file

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "test_inverter.gds"
    compile_file(CASES / "stick" / "inverter.stick").write(str(path))
    return path


def test_macro_has_size_site_and_pins(inverter):
    text = macro(inverter, CASES / "lef" / "test_inverter.cdl", "test_inverter", "a test")
    assert "SIZE 80.000 BY 11.340 ;" in text
    assert f"SITE {invariants.SITE} ;" in text
    pins = re.findall(r"PIN (\w+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+) ;", text)
    assert pins == [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDDL", "INOUT", "POWER"),
                    ("VDDH", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"), ("VBB", "INOUT", "GROUND")]
    assert "LAYER Metal1 ;" in text.split("  OBS")[1]


def test_macro_is_repeatable(inverter):
    cdl = CASES / "lef" / "test_inverter.cdl"
    assert macro(inverter, cdl, "test_inverter", "a test") == macro(inverter, cdl, "test_inverter", "a test")


@pytest.mark.parametrize("cdl, message", [
    ("no_pininfo.cdl", "PININFO"),
    ("bad_direction.cdl", "unknown direction"),
    ("extra_port.cdl", r"pins without a shape \['B'\]"),
    ("missing.cdl", "no such netlist"),
])
def test_bad_netlist_fails(inverter, cdl, message):
    with pytest.raises(LefError, match=message):
        macro(inverter, CASES / "lef" / cdl, "test_inverter", "a test")


def test_missing_layout_and_cell_fail(inverter, tmp_path):
    cdl = CASES / "lef" / "test_inverter.cdl"
    with pytest.raises(LefError, match="no such layout"):
        macro(tmp_path / "missing.gds", cdl, "test_inverter", "a test")
    with pytest.raises(LefError, match="no cell other"):
        macro(inverter, cdl, "other", "a test")


def test_site():
    text = site("a test")
    assert f"SITE {invariants.SITE}" in text
    assert "SIZE 80.000 BY 11.340 ;" in text


def test_command_line(inverter, tmp_path):
    out = tmp_path / "inverter.lef"
    assert main([str(inverter), str(CASES / "lef" / "test_inverter.cdl"), "test_inverter", str(out)]) == 0
    assert out.read_text().startswith("# test_inverter.lef")
    assert main([str(inverter), str(CASES / "lef" / "no_pininfo.cdl"), "test_inverter", str(tmp_path / "bad.lef")]) == 1
    assert main(["--site"]) == 2
