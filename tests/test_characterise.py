# ----------------------------------------------------------------------------
# test_characterise.py  Characteriser on canned ngspice runs
# ----------------------------------------------------------------------------
# The canned runs in tests/cases/characterise/ are ngspice's output for a grid
# of one slew (0.15 ns) and two loads (10 fF and 45 fF) at the typical corner.
# A stand-in ngspice on PATH prints them, so these tests need no simulation.
# three_state.log is the S1-YH run of idulc_universal_1, capacitance.log the
# run of its released YH, and universal_leakage.log its leakage run.

import json
import re
import stat
from pathlib import Path

import pytest

from idulc import cells, characterise, liberty
from idulc.characterise import Arc, CharacteriseError, Timeline

CASES     = Path(__file__).parent / "cases" / "characterise"
CELL      = cells.cell("idulc_levelup_1")
UNIVERSAL = cells.cell("idulc_universal_1")
TYPICAL   = cells.corner("typ_1p20V_3p30V_25C")
SLEWS     = (0.15,)
LOADS     = (0.01, 0.045)
ARC       = characterise.arcs(CELL)[0]
ORDER     = ["AL", "AH", "S0", "S1", "YH", "YL", "VDDL", "VDDH", "VSS", "VBB"]
ENABLE_S0 = Arc("S0", "YH", "negative_unate", (("AH", 0), ("S1", 1)), "S1", "three_state")
ENABLE_S1 = Arc("S1", "YH", "positive_unate", (("AH", 0), ("S0", 0)), "!S0", "three_state")

# Three-state buffer, Y = A while E is high
BUFFER = cells.Cell("test_buffer", (cells.Pin("A", "input", "VDDH"), cells.Pin("E", "input", "VDDH"),
                                    cells.Pin("Y", "output", "VDDH")), {"Y": "A"}, three_state={"Y": "!E"})


def read(name):
    return (CASES / name).read_text()


def with_figure(text, name, value):
    """TEXT with the figure NAME printed as VALUE, or left out where VALUE is None."""
    line = next(line for line in text.split("\n") if line.startswith(name) and line[len(name)] in " =")
    return text.replace(line + "\n", "" if value is None else f"{name:<20}=  {value}\n")


def three_state_tables(text):
    return characterise.three_state_tables(text, UNIVERSAL, ENABLE_S1, TYPICAL, SLEWS, LOADS)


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


@pytest.fixture
def fake_universal_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that prints a canned run of idulc_universal_1 for each deck's title.

    The runs of the data arcs are arc.log with the arc's pin names, and the
    output's swing where that is VDDL.
    """
    logs, folder = tmp_path / "logs", tmp_path / "bin"
    logs.mkdir()
    folder.mkdir()
    for related, pin, swing in (("AL", "YH", 3.3), ("AH", "YL", 1.2), ("S0", "YL", 1.2), ("S1", "YL", 1.2)):
        run = read("arc.log").replace("q_a_", f"q_{related.lower()}_").replace("i_a_", f"i_{related.lower()}_")
        run = re.sub(r"^v_y_(rise_\w+\s*=\s*)3\.300000e\+00", rf"v_{pin.lower()}_\g<1>{swing:.6e}", run, flags=re.M)
        (logs / f"{related}-{pin}.log").write_text(run.replace("v_y_", f"v_{pin.lower()}_"))
    for name, case in (("S0-YH", "three_state.log"), ("S1-YH", "three_state.log"),
                       ("capacitance-YH", "capacitance.log"), ("leakage", "universal_leakage.log")):
        (logs / f"{name}.log").write_text(read(case))
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      f'cat "{logs}/$(head -n 1 run.sp | cut -d " " -f 2).log"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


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
    assert characterise.arcs(clamp) == [characterise.Arc("A", "Y", "positive_unate", (("ISO", 0),), "!ISO"),
                                        characterise.Arc("ISO", "Y", "negative_unate", (("A", 1),), "A")]


@pytest.mark.parametrize("function, message", [
    ("A ^ B", "2 side states of both senses"),
    ("1",     "no arc"),
    ("A & C", r"names \['C'\]"),
    ("A &",   "can't be read"),
])
def test_unhandled_functions_fail(function, message):
    cell = cells.Cell("test_gate", (cells.Pin("A", "input", "VDDL"), cells.Pin("B", "input", "VDDL"),
                                    cells.Pin("Y", "output", "VDDL")), {"Y": function})
    with pytest.raises(CharacteriseError, match=message):
        characterise.arcs(cell)


def test_side_states_of_no_one_condition_fail():
    gate = cells.Cell("test_gate", (cells.Pin("A", "input", "VDDL"), cells.Pin("B", "input", "VDDL"),
                                    cells.Pin("C", "input", "VDDL"), cells.Pin("Y", "output", "VDDL")), {"Y": "A & (B | C)"})
    with pytest.raises(CharacteriseError, match="A to Y has 3 side states that no one condition covers"):
        characterise.arcs(gate)


def test_universal_arcs():
    assert characterise.arcs(UNIVERSAL) == [
        Arc("AL", "YH", "positive_unate", (("AH", 0), ("S0", 0), ("S1", 1)), "!S0 & S1"),
        ENABLE_S0,
        ENABLE_S1,
        Arc("AH", "YL", "positive_unate", (("AL", 0), ("S0", 1), ("S1", 0)), "S0 & !S1"),
        Arc("S0", "YL", "positive_unate", (("AL", 0), ("AH", 1), ("S1", 0)), "AH & !S1"),
        Arc("S1", "YL", "negative_unate", (("AL", 0), ("AH", 1), ("S0", 1)), "AH & S0"),
    ]


def test_three_state_buffer_arcs():
    low_enable = cells.Cell("test_buffer_low", BUFFER.pins, {"Y": "A"}, three_state={"Y": "E"})
    assert characterise.arcs(BUFFER) == [Arc("A", "Y", "positive_unate", (("E", 1),), "E"),
                                         Arc("E", "Y", "positive_unate", (), "", "three_state")]
    assert characterise.arcs(low_enable) == [Arc("A", "Y", "positive_unate", (("E", 0),), "!E"),
                                             Arc("E", "Y", "negative_unate", (), "", "three_state")]


def test_enabling_edge_follows_the_sense():
    assert (ENABLE_S1.enabling_edge, ENABLE_S0.enabling_edge) == ("rise", "fall")


@pytest.mark.parametrize("condition, message", [
    ("E ^ F",          "E both enables and disables Y"),
    ("!(E & (F | G))", "E to Y has 3 side states that no one condition covers"),
    ("!(E & H)",       r"names \['H'\]"),
])
def test_unhandled_three_state_conditions_fail(condition, message):
    # The output is tied high, since a data input's own arc would fail first on these conditions.
    pins = (cells.Pin("E", "input", "VDDH"), cells.Pin("F", "input", "VDDH"), cells.Pin("G", "input", "VDDH"),
            cells.Pin("Y", "output", "VDDH"))
    with pytest.raises(CharacteriseError, match=message):
        characterise.arcs(cells.Cell("test_tie", pins, {"Y": "1"}, three_state={"Y": condition}))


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
# Three-state deck
# ----------------------------------------------------------------------------

def measure(deck, name):
    return next(line for line in deck.split("\n") if line.startswith(f".meas tran {name} "))


def test_three_state_deck_has_a_copy_for_each_point_and_level():
    deck, timeline = characterise.three_state_deck(UNIVERSAL, ENABLE_S1, TYPICAL, ORDER, SLEWS, LOADS)
    copies = [line.split()[0] for line in deck.split("\n") if line.endswith(" idulc_universal_1")]
    assert copies == ["x_s0l0d1", "x_s0l0d0", "x_s0l1d1", "x_s0l1d0"]
    assert "x_s0l1d0 al_s0l1d0 ah_s0l1d0 s0_s0l1d0 s1_s0l1d0 yh_s0l1d0 yl_s0l1d0 vddl_s0l1d0 vddh_s0l1d0 vss_s0l1d0 vbb_s0l1d0 idulc_universal_1" in deck
    assert "cyh_s0l1d0 yh_s0l1d0 0 4.500000e-14" in deck

    # Data input at the copy's level, the side held at the arc's state
    assert "val_s0l0d1 al_s0l0d1 0 1.2" in deck and "val_s0l0d0 al_s0l0d0 0 0" in deck
    assert "vah_s0l0d1 ah_s0l0d1 0 0" in deck and "vs0_s0l0d1 s0_s0l0d1 0 0" in deck

    # Each output starts at the other rail, and its pull is to that rail.
    assert ".ic v(yh_s0l0d1)=0" in deck and ".ic v(yh_s0l0d0)=3.3" in deck
    assert "byh_s0l0d1 yh_s0l0d1 0 i=v(pull)*(v(yh_s0l0d1)-0)" in deck
    assert "byh_s0l0d0 yh_s0l0d0 0 i=v(pull)*(v(yh_s0l0d0)-3.3)" in deck
    assert f"v(yh_s0l0d1) at={timeline.rise:.6e}" in measure(deck, "start_rise_s0l0")
    assert f"v(yh_s0l0d0) at={timeline.rise:.6e}" in measure(deck, "start_fall_s0l0")

    # One pull source for every copy, on at four fifths of the enabled window
    pull_on = timeline.rise + 0.8 * (timeline.fall - timeline.rise)
    assert deck.count("\nvpull ") == 1 and deck.count("v(pull)") == 4
    assert f"vpull pull 0 pwl(0 0 {pull_on:.6e} 0 {pull_on + timeline.step:.6e} 1e-05)" in deck
    assert f"v(yh_s0l1d1) at={pull_on:.6e}" in measure(deck, "v_rise_s0l1")
    assert len(deck.split(".meas")) - 1 == len(characterise.three_state_names(SLEWS, LOADS))


def test_three_state_measures_name_the_copy_of_each_edge():
    deck, timeline = characterise.three_state_deck(UNIVERSAL, ENABLE_S1, TYPICAL, ORDER, SLEWS, LOADS)
    enable, release = f"td={timeline.rise:.6e}", f"td={timeline.fall:.6e}"

    # Enable to each rail, from the copy whose data gives that rail
    assert f"trig v(s1_s0l0d1) val=0.6 rise=1 {enable} targ v(yh_s0l0d1) val=1.65 rise=1" in measure(deck, "enable_cell_rise_s0l0")
    assert f"trig v(s1_s0l0d0) val=0.6 rise=1 {enable} targ v(yh_s0l0d0) val=1.65 fall=1" in measure(deck, "enable_cell_fall_s0l0")
    assert "trig v(yh_s0l0d1) val=0.66 rise=1" in measure(deck, "enable_rise_transition_s0l0")
    assert "targ v(yh_s0l0d1) val=2.64 rise=1" in measure(deck, "enable_rise_transition_s0l0")

    # Release until the output has moved a tenth of its swing, its slew from a tenth to a fifth
    assert f"trig v(s1_s0l0d1) val=0.6 fall=1 {release} targ v(yh_s0l0d1) val=2.97 fall=1" in measure(deck, "disable_cell_fall_s0l0")
    assert f"trig v(s1_s0l0d0) val=0.6 fall=1 {release} targ v(yh_s0l0d0) val=0.33 rise=1" in measure(deck, "disable_cell_rise_s0l0")
    assert f"trig v(yh_s0l0d1) val=2.97 fall=1 {release} targ v(yh_s0l0d1) val=2.64 fall=1" in measure(deck, "disable_fall_transition_s0l0")
    assert f"trig v(yh_s0l0d0) val=0.33 rise=1 {release} targ v(yh_s0l0d0) val=0.66 rise=1" in measure(deck, "disable_rise_transition_s0l0")


def test_three_state_deck_drives_the_enabling_edge_of_each_sense():
    # S1 enables YH as it rises, S0 as it falls, each a 0.25 ns ramp.
    rising, _      = characterise.three_state_deck(UNIVERSAL, ENABLE_S1, TYPICAL, ORDER, SLEWS, LOADS)
    deck, timeline = characterise.three_state_deck(UNIVERSAL, ENABLE_S0, TYPICAL, ORDER, SLEWS, LOADS)
    rise, fall     = timeline.rise, timeline.fall
    assert (f"vs1_s0l0d1 s1_s0l0d1 0 pwl(0.000000e+00 0 {rise:.6e} 0 {rise + 0.25e-9:.6e} 1.2 "
            f"{fall:.6e} 1.2 {fall + 0.25e-9:.6e} 0)") in rising
    assert (f"vs0_s0l0d1 s0_s0l0d1 0 pwl(0.000000e+00 1.2 {rise:.6e} 1.2 {rise + 0.25e-9:.6e} 0 "
            f"{fall:.6e} 0 {fall + 0.25e-9:.6e} 1.2)") in deck
    assert "vs1_s0l0d1 s1_s0l0d1 0 1.2" in deck
    assert "trig v(s0_s0l0d1) val=0.6 fall=1" in measure(deck, "enable_cell_rise_s0l0")
    assert "trig v(s0_s0l0d1) val=0.6 rise=1" in measure(deck, "disable_cell_fall_s0l0")


def test_three_state_deck_of_an_inverting_output():
    inverter = cells.Cell("test_inverter", BUFFER.pins, {"Y": "!A"}, three_state={"Y": "!E"})
    arc = characterise.arcs(inverter)[1]
    deck, _ = characterise.three_state_deck(inverter, arc, TYPICAL, ["A", "E", "Y", "VDDL", "VDDH", "VSS", "VBB"], SLEWS, LOADS)

    # The copy that rises on enabling must hold A low.
    copy = re.search(r"targ v\(y_(\w+)\)", measure(deck, "enable_cell_rise_s0l0"))[1]
    assert f"va_{copy} a_{copy} 0 0\n" in deck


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
# Figures of a three-state run
# ----------------------------------------------------------------------------

def test_three_state_tables_in_ns():
    enable, disable = three_state_tables(read("three_state.log"))
    assert enable["cell_rise_ns"]["values_ns"] == [[1.21843, 1.45779]]
    assert enable["cell_fall_ns"]["values_ns"] == [[1.70512, 1.93603]]
    assert enable["rise_transition_ns"]["values_ns"] == [[0.198431, 0.62914]]
    assert enable["fall_transition_ns"]["values_ns"] == [[0.107264, 0.299897]]
    assert disable["cell_rise_ns"]["values_ns"] == [[1.43951, 1.80674]]
    assert disable["cell_fall_ns"]["values_ns"] == [[1.38812, 1.71785]]
    # A release's slew is six times its time from a tenth to a fifth of the swing.
    assert disable["rise_transition_ns"]["values_ns"] == [[0.959298, 3.42961]]
    assert disable["fall_transition_ns"]["values_ns"] == [[0.961362, 3.4495]]
    assert disable["cell_fall_ns"]["index_1_input_slew_ns"] == [0.15]
    assert disable["cell_fall_ns"]["index_2_load_pF"] == [0.01, 0.045]


@pytest.mark.parametrize("name, volts, starts", [
    ("start_rise_s0l1", "3.290000e-02", True), ("start_rise_s0l1", "3.310000e-02", False),
    ("start_fall_s0l0", "3.267100e+00", True), ("start_fall_s0l0", "3.266900e+00", False),
])
def test_start_limit_is_a_hundredth_of_the_swing(name, volts, starts):
    text = with_figure(read("three_state.log"), name, volts)
    if starts:
        three_state_tables(text)
    else:
        with pytest.raises(CharacteriseError, match=f"YH starts its {name.split('_')[1]} at .* V, not at the other rail"):
            three_state_tables(text)


@pytest.mark.parametrize("name, volts, settled", [
    ("v_rise_s0l1", "3.296800e+00", True), ("v_rise_s0l1", "3.296600e+00", False),
    ("v_fall_s0l0", "3.200000e-03", True), ("v_fall_s0l0", "3.400000e-03", False),
])
def test_enabled_output_settles_before_the_pull(name, volts, settled):
    text = with_figure(read("three_state.log"), name, volts)
    if settled:
        three_state_tables(text)
    else:
        with pytest.raises(CharacteriseError, match=r"load 0\.0\d+ pF: YH is .* V before the pull, not settled"):
            three_state_tables(text)


@pytest.mark.parametrize("name, value, message", [
    ("enable_rise_transition_s0l0",  "0.000000e+00",  "an enabled rise slew of zero or less"),
    ("disable_cell_rise_s0l1",       "-1.250000e-11", "a release delay of zero or less"),
    ("disable_fall_transition_s0l1", "0.000000e+00",  "a released fall slew of zero or less"),
    ("disable_rise_transition_s0l0", None,            "no figure disable_rise_transition_s0l0"),
    ("enable_cell_fall_s0l1",        "1.93#030e-09",  "figure enable_cell_fall_s0l1 is garbled"),
    ("enable_cell_rise_s0l0",        "failed",        "enable_cell_rise_s0l0 failed"),
])
def test_bad_three_state_run_fails(name, value, message):
    with pytest.raises(CharacteriseError, match=f"idulc_universal_1 S1-YH at typ_1p20V_3p30V_25C.*{message}"):
        three_state_tables(with_figure(read("three_state.log"), name, value))


# ----------------------------------------------------------------------------
# Capacitance of a released output
# ----------------------------------------------------------------------------

def test_capacitance_deck_drives_the_released_output():
    deck, timeline = characterise.capacitance_deck(UNIVERSAL, "YH", TYPICAL, ORDER)
    assert timeline == Timeline.of((0.01,))
    assert all(f"v{name}_c {name}_c 0 0\n" in deck for name in ("al", "ah", "s0", "s1"))
    assert f"vyh_c yh_c 0 pwl(0.000000e+00 0 {timeline.rise:.6e} 0 {timeline.rise + 0.25e-9:.6e} 3.3 " in deck
    assert f".meas tran q_fall integ i(vyh_c) from={timeline.fall:.6e} to={timeline.end:.6e}" in deck
    assert deck.count(".meas") == 4


def test_output_capacitance_is_charge_over_swing_less_standing_current():
    timeline = characterise.capacitance_deck(UNIVERSAL, "YH", TYPICAL, ORDER)[1]
    found    = characterise.output_capacitance(read("capacitance.log"), UNIVERSAL, "YH", TYPICAL, timeline)
    window   = 11e-9

    # Figures of capacitance.log
    rise = abs(-1.184831e-14 + 2.413552e-11 * window) / 3.3
    fall = abs(1.211607e-14 + 2.408719e-11 * window) / 3.3
    assert found["rise_capacitance_pF"] == pytest.approx(rise / 1e-12, rel=1e-5)
    assert found["fall_capacitance_pF"] == pytest.approx(fall / 1e-12, rel=1e-5)
    assert found["capacitance_pF"] == pytest.approx((rise + fall) / 2e-12, rel=1e-5)


@pytest.mark.parametrize("changes, message", [
    ((("i_fall", None),),
     "capacitance of YH at typ_1p20V_3p30V_25C: ngspice printed no figure i_fall"),
    ((("q_rise", "0.000000e+00"), ("i_rise", "0.000000e+00")),
     "the released YH takes no charge"),
])
def test_bad_capacitance_run_fails(changes, message):
    text = read("capacitance.log")
    for name, value in changes:
        text = with_figure(text, name, value)
    with pytest.raises(CharacteriseError, match=message):
        characterise.output_capacitance(text, UNIVERSAL, "YH", TYPICAL, Timeline.of((0.01,)))


def test_released_is_the_first_released_state():
    low_enable = cells.Cell("test_buffer_low", BUFFER.pins, {"Y": "A"}, three_state={"Y": "E"})
    assert characterise.released(UNIVERSAL, "YH") == {"AL": 0, "AH": 0, "S0": 0, "S1": 0}
    assert characterise.released(low_enable, "Y") == {"A": 0, "E": 1}
    with pytest.raises(CharacteriseError, match="idulc_levelup_1: Y is released in no input state"):
        characterise.released(CELL, "Y")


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


def test_leakage_skips_a_released_output():
    found = characterise.leakage_table(read("three_state_leakage.log"), BUFFER, TYPICAL)
    assert [state["when"] for state in found] == ["!A & !E", "!A & E", "A & !E", "A & E"]
    assert found[2]["power_pW"] == {"VDDL": 3.4147, "VDDH": 833.026, "total": 836.441}


def test_leakage_still_checks_a_driven_three_state_output():
    text = read("three_state_leakage.log").replace("v_y_v3 = 3.2999999990e+00", "v_y_v3 = 1.6500000000e+00")
    with pytest.raises(CharacteriseError, match="A & E: Y is 1.65 V, and its function gives 1"):
        characterise.leakage_table(text, BUFFER, TYPICAL)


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


def test_characterise_the_universal_converter(fake_universal_ngspice, tmp_path):
    document = characterise.characterise(UNIVERSAL.name, TYPICAL.name, CASES / "idulc_universal_1.spice",
                                         tmp_path / "work", SLEWS, LOADS)
    assert document["shifter"] == "HL_LH"
    assert [(arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"], arc["when"]) for arc in document["arcs"]] == [
        ("AL", "YH", "combinational",       "positive_unate", "!S0 & S1"),
        ("S0", "YH", "three_state_enable",  "negative_unate", "S1"),
        ("S0", "YH", "three_state_disable", "positive_unate", "S1"),
        ("S1", "YH", "three_state_enable",  "positive_unate", "!S0"),
        ("S1", "YH", "three_state_disable", "negative_unate", "!S0"),
        ("AH", "YL", "combinational",       "positive_unate", "S0 & !S1"),
        ("S0", "YL", "combinational",       "positive_unate", "AH & !S1"),
        ("S1", "YL", "combinational",       "negative_unate", "AH & S0"),
    ]

    # Three-state arcs carry delay and slew only.
    tables = {"cell_rise_ns", "rise_transition_ns", "cell_fall_ns", "fall_transition_ns"}
    for arc in document["arcs"][1:5]:
        assert {key for key in arc if key.endswith(("_ns", "_pJ", "_pF"))} == tables
    assert document["arcs"][2]["cell_fall_ns"]["values_ns"] == [[1.38812, 1.71785]]
    assert document["arcs"][0]["side_inputs"] == {"AH": 0, "S0": 0, "S1": 1}

    # The released YH's capacitance, the inputs' from their data arcs
    yh = document["pins"]["YH"]
    assert yh["three_state"] == "!(S1 & !S0)" and yh["max_capacitance_pF"] == 0.045
    assert yh["capacitance_pF"] == pytest.approx(0.00363097, abs=1e-8)
    assert "three_state" not in document["pins"]["YL"] and "capacitance_pF" not in document["pins"]["YL"]
    assert all(document["pins"][name]["capacitance_pF"] > 0 for name in ("AL", "AH", "S0", "S1"))
    assert len(document["leakage"]) == 16
    assert (tmp_path / "work" / "S1-YH" / "run.sp").read_text().count(".ic v(yh_") == 4
    assert (tmp_path / "work" / "capacitance-YH" / "run.sp").is_file()
    assert json.loads(characterise.dump(document)) == document

    # The Liberty writer takes every table it needs from the document.
    (tmp_path / "universal.json").write_text(characterise.dump(document))
    assert "timing_type : three_state_disable ;" in liberty.library(TYPICAL.name, [tmp_path / "universal.json"])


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


# ----------------------------------------------------------------------------
# Slews of each arc
# ----------------------------------------------------------------------------

def test_data_arcs_take_every_slew_and_selects_three():
    universal = cells.cell("idulc_universal_1")
    found = {(arc.related, arc.pin): characterise.arc_slews(universal, arc, characterise.SLEWS_NS)
             for arc in characterise.arcs(universal)}
    assert found[("AL", "YH")] == found[("AH", "YL")] == (0.02, 0.06, 0.15, 0.4, 1.0)
    assert found[("S0", "YL")] == found[("S1", "YH")] == (0.02, 0.15, 1.0)
    assert characterise.arc_slews(CELL, ARC, characterise.SLEWS_NS) == characterise.SLEWS_NS


def test_a_grid_without_the_select_slews_keeps_its_own():
    universal = cells.cell("idulc_universal_1")
    select = next(arc for arc in characterise.arcs(universal) if arc.related == "S0")
    assert characterise.arc_slews(universal, select, (0.06, 0.4)) == (0.06, 0.4)
    assert characterise.arc_slews(universal, select, (0.06, 0.15)) == (0.15,)


# ----------------------------------------------------------------------------
# Reuse of a committed record
# ----------------------------------------------------------------------------

NETLIST = CASES / "idulc_levelup_1.spice"


def test_the_digest_follows_the_netlist_and_the_grid(tmp_path):
    first = characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST)
    assert first == characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST)
    changed = tmp_path / "changed.spice"
    changed.write_text(NETLIST.read_text() + "* one more line\n")
    assert characterise.inputs_digest(CELL.name, TYPICAL.name, changed) != first
    assert characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST, slews=(0.15,)) != first
    assert characterise.inputs_digest(CELL.name, "slow_1p08V_3p00V_125C", NETLIST) != first


def test_the_digest_follows_the_characteriser(monkeypatch, tmp_path):
    first = characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST)
    code = tmp_path / "idulc"
    code.mkdir()
    for name in characterise.CODE:
        (tmp_path / name).write_text((cells.ROOT / name).read_text())
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    assert characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST) == first
    (tmp_path / "idulc" / "spice.py").write_text((tmp_path / "idulc" / "spice.py").read_text() + "\n")
    assert characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST) != first


def test_a_missing_input_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    with pytest.raises(CharacteriseError, match="an input of the characterisation is missing"):
        characterise.inputs_digest(CELL.name, TYPICAL.name, NETLIST)


def test_a_record_is_reused_only_with_its_digest(tmp_path):
    record = tmp_path / "record.json"
    assert characterise.reusable(record, "a") is None
    record.write_text(json.dumps({"cell": "idulc_levelup_1", "inputs_sha256": "a"}))
    assert characterise.reusable(record, "a")["cell"] == "idulc_levelup_1"
    assert characterise.reusable(record, "b") is None
    record.write_text("{garbled")
    with pytest.raises(CharacteriseError, match="is not JSON"):
        characterise.reusable(record, "a")


def test_the_command_reuses_a_current_record_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "no_ngspice_here"))
    monkeypatch.setattr(characterise, "inputs_digest", lambda *arguments: "current")
    record, out = tmp_path / "record.json", tmp_path / "char" / TYPICAL.name / f"{CELL.name}.json"
    record.write_text(json.dumps({"cell": CELL.name, "inputs_sha256": "current"}))
    assert characterise.main([CELL.name, TYPICAL.name, str(NETLIST), str(out), "--reuse", str(record)]) == 0
    assert json.loads(out.read_text())["inputs_sha256"] == "current"
    assert "reuses" in capsys.readouterr().out


def test_the_command_runs_anew_where_the_record_is_stale(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(characterise, "inputs_digest", lambda *arguments: "current")
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: ran.append(arguments) or {"cell": CELL.name})
    record, out = tmp_path / "record.json", tmp_path / "char" / TYPICAL.name / f"{CELL.name}.json"
    record.write_text(json.dumps({"cell": CELL.name, "inputs_sha256": "stale"}))
    assert characterise.main([CELL.name, TYPICAL.name, str(NETLIST), str(out), "--reuse", str(record)]) == 0
    assert len(ran) == 1 and json.loads(out.read_text()) == {"cell": CELL.name, "inputs_sha256": "current"}


def test_a_garbled_command_line_fails():
    assert characterise.main([CELL.name, TYPICAL.name, str(NETLIST), "out.json", "--keep", "record.json"]) == 2
