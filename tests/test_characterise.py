# ----------------------------------------------------------------------------
# test_characterise.py  Characteriser on canned ngspice runs
# ----------------------------------------------------------------------------
# The canned runs in tests/cases/characterise/ are ngspice's output for a grid
# of one slew (0.15 ns) and two loads (10 fF and 45 fF) at the typical corner.
# A stand-in ngspice on PATH prints them, so these tests need no simulation.

import json
import stat
from pathlib import Path

import pytest

from idulc import cells, characterise
from idulc.characterise import CharacteriseError, Timeline

CASES   = Path(__file__).parent / "cases" / "characterise"
CELL    = cells.cell("idulc_levelup_1")
TYPICAL = cells.corner("typ_1p20V_3p30V_25C")
SLEWS   = (0.15,)
LOADS   = (0.01, 0.045)
ARC     = characterise.arcs(CELL)[0]


def read(name):
    return (CASES / name).read_text()


def tables(log):
    return characterise.arc_tables(read(log), CELL, ARC, TYPICAL, Timeline.of(LOADS), SLEWS, LOADS)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that prints the canned arc and leakage runs it is given."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(arc="arc.log", leakage="leakage.log"):
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n"
                          'case "$(head -n 1 run.sp)" in\n'
                          f'  *leakage*) cat "{CASES / leakage}" ;;\n'
                          f'  *)         cat "{CASES / arc}" ;;\n'
                          "esac\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")

    return install


# ----------------------------------------------------------------------------
# Arcs from the cell table
# ----------------------------------------------------------------------------

def test_levelup_has_one_positive_arc():
    assert characterise.arcs(CELL) == [characterise.Arc("A", "Y", "positive_unate", ())]


def test_inverting_and_gated_arcs():
    inverter = cells.Cell("test_inverter", (cells.Pin("A", "input", "VDDH"), cells.Pin("Y", "output", "VDDH")), {"Y": "!A"})
    clamp = cells.Cell("test_clamp", (cells.Pin("A", "input", "VDDH"), cells.Pin("ISO", "input", "VDDH"),
                                      cells.Pin("Y", "output", "VDDH")), {"Y": "A & !ISO"})
    assert characterise.arcs(inverter) == [characterise.Arc("A", "Y", "negative_unate", ())]
    assert characterise.arcs(clamp) == [characterise.Arc("A", "Y", "positive_unate", (("ISO", 0),)),
                                        characterise.Arc("ISO", "Y", "negative_unate", (("A", 1),))]


@pytest.mark.parametrize("function, message", [
    ("A ^ B", "2 side states"),
    ("1",     "no arc"),
    ("A & C", r"names \['C'\]"),
    ("A &",   "can't be read"),
])
def test_unhandled_functions_fail(function, message):
    cell = cells.Cell("test_gate", (cells.Pin("A", "input", "VDDL"), cells.Pin("B", "input", "VDDL"),
                                    cells.Pin("Y", "output", "VDDL")), {"Y": function})
    with pytest.raises(CharacteriseError, match=message):
        characterise.arcs(cell)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_netlist_order():
    assert characterise.ports(CELL, CASES / "idulc_levelup_1.spice") == ["A", "Y", "VDDL", "VDDH", "VSS", "VBB"]
    assert characterise.ports(CELL, CASES / "continued_ports.spice") == ["A", "Y", "VDDL", "VDDH", "VSS", "VBB"]


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice",     "no such netlist"),
    ("other_cell.spice",  "no .subckt idulc_levelup_1"),
    ("wrong_ports.spice", "the ports of idulc_levelup_1"),
])
def test_bad_netlist_fails(netlist, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.ports(CELL, CASES / netlist)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_has_a_copy_and_sources_for_each_point():
    deck, timeline = characterise.arc_deck(CELL, ARC, TYPICAL, ["A", "Y", "VDDL", "VDDH", "VSS", "VBB"], SLEWS, LOADS)
    assert deck.count("idulc_levelup_1\n") == 2
    assert "x_s0l1 a_s0l1 y_s0l1 vddl_s0l1 vddh_s0l1 vss_s0l1 vbb_s0l1 idulc_levelup_1" in deck
    assert "vvddh_s0l1 vddh_s0l1 0 3.3" in deck and "vvbb_s0l0 vbb_s0l0 0 0" in deck
    assert "cy_s0l1 y_s0l1 0 4.500000e-14" in deck

    # A 0.15 ns 20-80 % slew is a straight ramp of 0.25 ns over the whole swing.
    assert f"{timeline.rise:.6e} 0 {timeline.rise + 0.25e-9:.6e} 1.2" in deck
    assert "trig v(a_s0l0) val=0.6 rise=1" in deck and "targ v(y_s0l0) val=1.65 rise=1" in deck
    assert "trig v(y_s0l0) val=2.64 fall=1" in deck and "targ v(y_s0l0) val=0.66 fall=1" in deck
    assert len(deck.split(".meas")) - 1 == len(characterise.arc_names(CELL, ARC, TYPICAL, SLEWS, LOADS))


def test_window_grows_with_the_load():
    light, heavy = Timeline.of((0.01,)), Timeline.of((0.01, 1.0))
    assert light.fall - light.rise == pytest.approx(11e-9)
    assert heavy.fall - heavy.rise == pytest.approx(110e-9)
    assert heavy.end - heavy.fall == pytest.approx(heavy.fall - heavy.rise)


# ----------------------------------------------------------------------------
# Figures of an arc run
# ----------------------------------------------------------------------------

def test_delays_and_slews_in_ns():
    found = tables("arc.log")
    assert found["cell_rise_ns"]["values_ns"] == [[0.247212, 0.446595]]
    assert found["cell_fall_ns"]["values_ns"] == [[0.347054, 0.4417]]
    assert found["rise_transition_ns"]["values_ns"] == [[0.10305, 0.379988]]
    assert found["fall_transition_ns"]["values_ns"] == [[0.0670159, 0.149512]]
    assert found["cell_rise_ns"]["index_1_input_slew_ns"] == [0.15]
    assert found["cell_rise_ns"]["index_2_load_pF"] == [0.01, 0.045]


def test_energy_is_less_standing_current_and_the_load_on_its_rise():
    found, window = tables("arc.log"), 14.5e-9

    # VDDH at 45 fF, from the figures in arc.log
    rise = 3.3 * (2.04729e-13 - 7.766594e-13 * window) - 45e-15 * 3.3 ** 2
    fall = 3.3 * (6.14351e-14 - 1.372202e-12 * window)
    assert found["rise_energy_pJ"]["VDDH"]["values_pJ"][0][1] == pytest.approx(rise / 1e-12, rel=1e-5)
    assert found["fall_energy_pJ"]["VDDH"]["values_pJ"][0][1] == pytest.approx(fall / 1e-12, rel=1e-5)

    # VDDL carries no load, so nothing is taken off its rise.
    rise = 1.2 * (-9.45655e-16 - 9.756739e-11 * window)
    assert found["rise_energy_pJ"]["VDDL"]["values_pJ"][0][1] == pytest.approx(rise / 1e-12, rel=1e-5)
    assert set(found["rise_energy_pJ"]) == {"VDDL", "VDDH"}


def test_input_capacitance_is_charge_over_swing():
    found, window = tables("arc.log"), 14.5e-9
    rise = (3.24315e-14 - 6.667984e-12 * window) / 1.2
    fall = (3.24464e-14 - 4.125529e-11 * window) / 1.2
    assert found["input_capacitance_pF"]["rise"]["values_pF"][0][0] == pytest.approx(rise / 1e-12, rel=1e-5)
    assert found["input_capacitance_pF"]["fall"]["values_pF"][0][0] == pytest.approx(fall / 1e-12, rel=1e-5)


@pytest.mark.parametrize("log, message", [
    ("arc_failed.log",    "cell_fall_s0l1 failed"),
    ("arc_truncated.log", "no figure v_y_rise_s0l0"),
    ("arc_garbled.log",   "figure cell_rise_s0l1 is garbled"),
    ("arc_missing.log",   "no figure q_vddh_fall_s0l1"),
    ("arc_unsettled.log", "Y is 3.1 V at the end of its rise window"),
])
def test_bad_arc_run_fails(log, message):
    with pytest.raises(CharacteriseError, match=message):
        tables(log)


@pytest.mark.parametrize("volts, settled", [("3.296800e+00", True), ("3.296600e+00", False),
                                             ("3.200000e-03", True), ("3.400000e-03", False)])
def test_settling_limit_is_a_thousandth_of_the_swing(volts, settled):
    name = "v_y_rise_s0l1" if volts.startswith("3.29") else "v_y_fall_s0l1"
    line = next(line for line in read("arc.log").split("\n") if line.startswith(name))
    text = read("arc.log").replace(line, f"{name:<20}=  {volts}")
    if settled:
        characterise.arc_tables(text, CELL, ARC, TYPICAL, Timeline.of(LOADS), SLEWS, LOADS)
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            characterise.arc_tables(text, CELL, ARC, TYPICAL, Timeline.of(LOADS), SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_leakage_of_each_state():
    found = characterise.leakage_table(read("leakage.log"), CELL, TYPICAL)
    assert [state["when"] for state in found] == ["!A", "A"]
    assert found[0]["power_pW"] == {"VDDL": 55.2647, "VDDH": 4.52833, "total": 59.793}
    assert found[1]["power_pW"]["total"] == pytest.approx(117.07941 + 2.5626271, abs=1e-3)


@pytest.mark.parametrize("volts, held", [("2.9800000000e+00", True), ("2.9600000000e+00", False)])
def test_leakage_level_limit_is_a_tenth_of_the_swing(volts, held):
    text = read("leakage.log").replace("v_y_v1 = 3.2999999993e+00", f"v_y_v1 = {volts}")
    if held:
        characterise.leakage_table(text, CELL, TYPICAL)
    else:
        with pytest.raises(CharacteriseError, match="its function gives 1"):
            characterise.leakage_table(text, CELL, TYPICAL)


@pytest.mark.parametrize("log, message", [
    ("leakage_wrong_level.log", "A: Y is 1.2 V, and its function gives 1"),
    ("arc.log",                 "no figure p_vddl_v0"),
])
def test_bad_leakage_run_fails(log, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.leakage_table(read(log), CELL, TYPICAL)


# ----------------------------------------------------------------------------
# Whole characterisation
# ----------------------------------------------------------------------------

def test_characterise_writes_every_table(fake_ngspice, tmp_path):
    fake_ngspice()
    document = characterise.characterise(CELL.name, TYPICAL.name, CASES / "idulc_levelup_1.spice", tmp_path / "work", SLEWS, LOADS)
    assert document["generated_by"] == "idulc.characterise"
    assert document["corner"]["supplies_V"] == {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0, "VBB": 0.0}
    assert document["pins"]["A"]["capacitance_pF"] == pytest.approx((0.0270262 + 0.0270382) / 2, abs=1e-7)
    assert document["pins"]["Y"]["max_capacitance_pF"] == 0.045
    assert document["cell_leakage_pW"] == pytest.approx((59.793 + 119.642) / 2, abs=1e-3)
    arc = document["arcs"][0]
    for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns",
                "rise_energy_pJ", "fall_energy_pJ", "input_capacitance_pF"):
        assert key in arc
    assert (tmp_path / "work" / "A-Y" / "run.sp").is_file() and (tmp_path / "work" / "leakage" / "run.sp").is_file()
    assert json.loads(characterise.dump(document)) == document


@pytest.mark.parametrize("arc, leakage, message", [
    ("arc_error.log", "leakage.log",             "timestep too small"),
    ("arc_failed.log", "leakage.log",            "cell_fall_s0l1"),
    ("arc.log",       "leakage_wrong_level.log", "its function gives 1"),
])
def test_failed_run_fails(fake_ngspice, tmp_path, arc, leakage, message):
    fake_ngspice(arc, leakage)
    with pytest.raises(CharacteriseError, match=message):
        characterise.characterise(CELL.name, TYPICAL.name, CASES / "idulc_levelup_1.spice", tmp_path / "work", SLEWS, LOADS)


def test_failed_run_fails_the_command(fake_ngspice, tmp_path, capsys):
    fake_ngspice("arc_error.log")
    out = tmp_path / "char" / TYPICAL.name / "idulc_levelup_1.json"
    assert characterise.main([CELL.name, TYPICAL.name, str(CASES / "idulc_levelup_1.spice"), str(out)]) == 1
    assert "timestep too small" in capsys.readouterr().err
    assert not out.exists()


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    out = tmp_path / "char" / TYPICAL.name / "idulc_levelup_1.json"
    assert characterise.main([CELL.name, TYPICAL.name, str(tmp_path / "missing.spice"), str(out)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_cell_and_corner_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="not in the cell table"):
        characterise.characterise("test_inverter", TYPICAL.name, CASES / "idulc_levelup_1.spice", tmp_path)
    with pytest.raises(CharacteriseError, match="no corner nokit_typ"):
        characterise.characterise(CELL.name, "nokit_typ", CASES / "idulc_levelup_1.spice", tmp_path)
