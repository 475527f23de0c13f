# ----------------------------------------------------------------------------
# test_oxide.py  Oxide rule check on small netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from idulc import oxide
from idulc.oxide import (THRESHOLDS, Device, OxideError, bounds, fast_corner, findings, judge,
                         main, measure_threshold)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "oxide"
FAST  = fast_corner()


def case(name):
    return str(CASES / name)


def mos(name, model, d, g, s, b):
    kind, oxide_type, _ = oxide.MODELS[model]
    return Device(name, model, kind, oxide_type, {"d": d, "g": g, "s": s, "b": b}, 0)


def run(capsys, *names):
    status = main([case(name) for name in names])
    return status, capsys.readouterr().out.splitlines()


# ----------------------------------------------------------------------------
# The level-up
# ----------------------------------------------------------------------------

def test_fast_corner_values():
    assert (FAST.process, FAST.vddl, FAST.vddh, FAST.vbb) == ("ff", 1.32, 3.60, 0.0)


def test_level_up_schematic_passes(capsys):
    status, lines = run(capsys, "levelup_1.cdl")
    assert status == 0
    assert lines == [f"oxide: pass {case('levelup_1.cdl')} (8 MOS devices, highest lv bound 1.32 V)",
                     "oxide: PASS"]


def test_level_up_extracted_passes():
    result = judge(case("levelup_1.spice"), FAST)
    assert (result.devices, result.highest, result.findings) == (11, 1.32, [])


def test_lv_pull_down_fails(capsys):
    status, lines = run(capsys, "lv_pull_down.cdl")
    assert status == 1
    assert lines[-1] == "oxide: FAIL"
    assert lines[0] == (f"oxide: {case('lv_pull_down.cdl')}:7: Mpull_down_a sg13_lv_nmos"
                        " (d=X g=A s=VSS b=VSS) reaches d-g 3.60 V, d-s 3.60 V, d-b 3.60 V,"
                        " above VDDL 1.32 V")
    assert len(lines) == 3


def test_command_line_entry():
    command = [sys.executable, "-m", "idulc.oxide", case("levelup_1.cdl"), case("lv_pull_down.cdl")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "oxide: FAIL"


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

SUPPLIES = {"VDDL": 1.32, "VDDH": 3.60, "VSS": 0.0}


@pytest.mark.parametrize("offset, failing", [(0.003, 1), (-0.003, 0)])
def test_follower_just_past_vddl(offset, failing):
    gate = 1.32 + 0.40 + offset
    devices = [mos("follower", "sg13_hv_nmos", "VDDH", "G", "N", "VSS"),
               mos("victim", "sg13_lv_nmos", "N", "VSS", "VSS", "VSS")]
    bound = bounds(devices, SUPPLIES | {"G": gate}, THRESHOLDS | {"sg13_hv_nmos": 0.40})
    assert bound["N"] == pytest.approx(1.32 + offset)
    assert len(findings(devices, bound, 1.32)) == failing


@pytest.mark.parametrize("drain, gate, expected", [
    ("VDDL", "VDDH", 1.32),                                 # the drain limits
    ("VDDH", "VDDL", 1.32 - THRESHOLDS["sg13_hv_nmos"]),    # the gate limits
])
def test_nmos_passes_the_lower_limit(drain, gate, expected):
    devices = [mos("pass", "sg13_hv_nmos", drain, gate, "N", "VSS")]
    assert bounds(devices, SUPPLIES)["N"] == pytest.approx(expected)


def test_nmos_passes_either_way():
    devices = [mos("pass", "sg13_hv_nmos", "N", "VDDH", "VDDL", "VSS")]
    assert bounds(devices, SUPPLIES)["N"] == 1.32


def test_pmos_passes_whatever_its_gate():
    devices = [mos("load", "sg13_hv_pmos", "N", "VDDH", "VDDH", "VDDH")]
    assert bounds(devices, SUPPLIES)["N"] == 3.60


def test_resistor_passes_and_capacitor_does_not():
    result = judge(case("passive.spice"), FAST)
    assert [finding.device.name for finding in result.findings] == ["X1"]
    assert result.highest == 3.60


@pytest.mark.parametrize("name", ["two_paths_high_first.cdl", "two_paths_high_last.cdl"])
def test_two_paths_give_the_greater(name):
    expected = 3.60 - THRESHOLDS["sg13_hv_nmos"]
    result = judge(case(name), FAST)
    assert result.highest == pytest.approx(expected)
    (finding,) = result.findings
    assert finding.device.name == "Mvictim"
    assert finding.pairs[0][1] == pytest.approx(expected)


@pytest.mark.parametrize("drain, gate", [("VDDH", "VSS"), ("VSS", "VDDH")])
def test_pair_takes_the_higher_terminal(drain, gate):
    devices = [mos("victim", "sg13_lv_nmos", drain, gate, "VSS", "VSS")]
    (finding,) = findings(devices, bounds(devices, SUPPLIES), 1.32)
    assert finding.pairs[0] == (("d", "g"), 3.60)
    assert len(finding.pairs) == 3


def test_bounds_at_their_limit_of_passes():
    # A chain written against the order of the sweep rises one net a pass.
    devices = [mos("third", "sg13_hv_pmos", "N3", "VSS", "N2", "VDDH"),
               mos("second", "sg13_hv_pmos", "N2", "VSS", "N1", "VDDH"),
               mos("first", "sg13_hv_pmos", "N1", "VSS", "VDDH", "VDDH")]
    assert bounds(devices, SUPPLIES, passes=4)["N3"] == 3.60
    with pytest.raises(OxideError, match="still rising after 3 passes"):
        bounds(devices, SUPPLIES, passes=3)


# ----------------------------------------------------------------------------
# Inputs that can't be judged
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing.cdl", "missing.cdl: netlist not found"),
    ("garbled_device.cdl", "garbled_device.cdl:4: Mbroken of sg13_lv_nmos needs 4 nets, not 3"),
    ("unknown_model.cdl", "unknown_model.cdl:4: Mstranger uses model nokit_nmos"),
    ("unknown_element.cdl", "unknown_element.cdl:4: D1 is an element the check does not know"),
    ("no_cell.cdl", "no_cell.cdl: no subckt of a cell in the cell table"),
    ("extra_port.cdl", "has ports Z, which the cell table does not hold"),
    ("missing_port.cdl", "lacks ports VBB of the cell table"),
    ("no_ends.cdl", "no_ends.cdl:2: cell idulc_levelup_1 has no .ends"),
])
def test_unjudged_input_is_an_error(capsys, name, message):
    status, lines = run(capsys, name)
    assert status == 2
    assert lines[-1] == "oxide: ERROR"
    assert message in lines[0]
    assert not any("FAIL" in line for line in lines)


def test_error_wins_over_fail_and_pass(capsys):
    status, lines = run(capsys, "levelup_1.cdl", "lv_pull_down.cdl", "missing.cdl")
    assert status == 2
    assert lines[-1] == "oxide: ERROR"


def test_no_file_is_an_error(capsys):
    assert main([]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "oxide: ERROR"


def test_corners_without_a_fast_one():
    with pytest.raises(OxideError, match="0 corners with process ff"):
        fast_corner(CASES / "no_fast.corners.toml")


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_hv_nmos"])
def test_threshold_constant_against_ngspice(tmp_path, model):
    simulated = measure_threshold(model, "ff", 125, tmp_path)
    assert THRESHOLDS[model] <= simulated
    assert simulated - THRESHOLDS[model] <= 0.15


def test_threshold_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OxideError, match="ngspice is not installed"):
        measure_threshold("sg13_hv_nmos", "ff", 125, tmp_path)
