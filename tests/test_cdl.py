# ----------------------------------------------------------------------------
# test_cdl.py  CDL writer, run in the Hdl21 environment
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "cdl"
PYTHON = os.environ.get("HDL21_PYTHON", str(ROOT / ".venv" / "hdl21" / "bin" / "python"))


def write(schematic, cell, out):
    return subprocess.run([PYTHON, "-m", "idulc.cdl", str(schematic), cell, "a test", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_hdl21_environment_exists():
    assert Path(PYTHON).is_file(), f"no Hdl21 python at {PYTHON}; run make setup"


def test_inverter(tmp_path):
    out = tmp_path / "test_inverter.cdl"
    result = write(CASES / "inverter.py", "test_inverter", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert ".SUBCKT test_inverter A Y VDD VSS" in lines
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in lines
    assert "Mpull_down Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1" in lines
    assert "Mpull_up Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=2 m=1" in lines


@pytest.mark.parametrize("schematic, cell, message", [
    ("wrong_ports.py", "test_inverter", "differ from the module's"),
    ("inverter.py", "other", "defines no module other"),
])
def test_bad_schematic_fails(tmp_path, schematic, cell, message):
    result = write(CASES / schematic, cell, tmp_path / "out.cdl")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.cdl").exists()
