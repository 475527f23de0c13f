# ----------------------------------------------------------------------------
# test_bench.py  Bench runner and bench decks on small cases
# ----------------------------------------------------------------------------

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from idulc import bench, cells, spice
from idulc.bench import BenchError
from idulc.spice import SpiceError

import deck_lines

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "bench"
TYPICAL = cells.Corner("typ_1p20V_3p30V_25C", "tt", 25.0, 1.2, 3.3, 0.0)

TRANSIENT_FIGURES = ["y_high_pct", "y_low_pct", "rise_ps", "fall_ps", "rise_200f_ps", "fall_200f_ps",
                     "power_uw", "power_10f_uw", "power_90f_uw", "internal_uw"]
DOWN_FIGURES      = ["y_high_pct", "y_low_pct", "rise_ps", "fall_ps",
                     "power_uw", "power_10f_uw", "power_90f_uw", "internal_uw"]


def case(name):
    return CASES / name


def read(name):
    return case(name).read_text()


def deck(name):
    return bench.deck_path(name).read_text()


def leveldown():
    return bench.benched("idulc_leveldown_1")


# ----------------------------------------------------------------------------
# Benched cells
# ----------------------------------------------------------------------------

def test_table_holds_each_cell_with_its_decks_and_kit():
    found = {entry.cell: (entry.decks, entry.kit, entry.adapted, entry.worst) for entry in bench.BENCHED}
    assert found == {
        "idulc_levelup_1":   (("levelup_1_transient", "levelup_1_lowest_vddl"), "sg13g2_LevelUp", "whole",
                              ("levelup_1_transient", "levelup_1_lowest_vddl")),
        "idulc_leveldown_1": (("leveldown_1_transient", "leveldown_1_lowest_input"), "sg13g2_LevelDown", "core", ()),
        "idulc_universal_1": ((), None, None, ("universal_1_transient", "universal_1_lowest_vddl")),
    }


def test_table_holds_the_decks_on_our_cells_alone():
    found = {entry.cell: entry.alone for entry in bench.BENCHED}
    assert found == {"idulc_levelup_1":   ("levelup_1_power_up",),
                     "idulc_leveldown_1": ("leveldown_1_power_up",),
                     "idulc_universal_1": ("universal_1_modes", "universal_1_power_up", "universal_1_transient",
                                           "universal_1_lowest_vddl", "universal_1_mode_change")}
    assert bench.LEVELUP.benches == ("levelup_1_transient", "levelup_1_lowest_vddl", "levelup_1_power_up")


def test_every_deck_of_the_table_is_in_benches():
    for entry in bench.BENCHED:
        for name in entry.benches:
            assert bench.deck_path(name).is_file(), name


def test_adapters_have_names_of_their_own():
    names = [entry.adapter for entry in bench.BENCHED if entry.kit]
    assert names == ["sg13g2_levelup_adapter", "sg13g2_leveldown_core_adapter"]


# ----------------------------------------------------------------------------
# A cell without a kit counterpart
# ----------------------------------------------------------------------------

def universal():
    return bench.benched("idulc_universal_1")


def test_the_universal_converter_is_its_own_only_cell():
    assert universal().cells == ("idulc_universal_1",)
    assert bench.LEVELUP.cells == ("idulc_levelup_1", "sg13g2_LevelUp")


def test_no_kit_is_not_a_cell_of_the_table():
    with pytest.raises(BenchError, match="no bench runs the cell None"):
        bench.benched(None)


def test_an_entry_without_a_kit_that_shares_a_deck_fails():
    with pytest.raises(BenchError, match="nokit_cell has no kit counterpart, so it shares no deck"):
        bench.Benched("nokit_cell", ("levelup_1_transient",), None, None, None, False, ())


def test_an_entry_without_a_kit_that_names_an_adapter_fails():
    with pytest.raises(BenchError, match="has no kit counterpart, so it shares no deck and has no adapter"):
        bench.Benched("nokit_cell", (), None, "nokit_adapter", "whole", False, ())


def test_the_universal_converter_has_no_adapter():
    with pytest.raises(BenchError, match="idulc_universal_1 has no kit counterpart to adapt"):
        bench.adapter(bench.KIT_NETLIST, universal())


def test_no_job_runs_a_universal_deck(tmp_path):
    assert not [job for job in bench.jobs(tmp_path, bench.points()) if job.bench.startswith("universal_1")]


def test_every_job_runs_a_kit_cell(tmp_path):
    assert {job.cell for job in bench.jobs(tmp_path, bench.points())} == {"sg13g2_LevelUp", "sg13g2_LevelDown"}


@pytest.mark.parametrize("name", ["universal_1_modes", "universal_1_power_up"])
def test_universal_deck_includes_our_netlist(tmp_path, monkeypatch, name):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path)
    netlist = tmp_path / "idulc_universal_1.spice"
    netlist.write_text("* stand-in\n")
    text, names = bench.compose("idulc_universal_1", name, bench.points()[0])
    assert f'.include "{netlist.resolve()}"' in text.split("\n")
    assert names == bench.figure_names(deck(name))


def test_universal_run_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "nothing")
    job = bench.Job("idulc_universal_1", "universal_1_modes", bench.points()[0], tmp_path)
    with pytest.raises(BenchError, match="netlist of idulc_universal_1 is not at"):
        bench.run(job)


@pytest.mark.parametrize("name, cell", [
    ("idulc_levelup_1",    "idulc_levelup_1"),
    ("sg13g2_LevelUp",     "idulc_levelup_1"),
    ("idulc_leveldown_1",  "idulc_leveldown_1"),
    ("sg13g2_LevelDown",   "idulc_leveldown_1"),
    ("idulc_universal_1",  "idulc_universal_1"),
])
def test_entry_is_found_by_our_cell_or_the_kits(name, cell):
    assert bench.benched(name).cell == cell


def test_unknown_cell_fails():
    with pytest.raises(BenchError, match="no bench runs the cell nokit_cell"):
        bench.benched("nokit_cell")


def test_only_the_up_converting_cells_read_worst_points():
    assert bench.worst_decks() == ("levelup_1_transient", "levelup_1_lowest_vddl",
                                   "universal_1_transient", "universal_1_lowest_vddl")


def test_a_worst_bench_that_the_cell_lacks_fails():
    with pytest.raises(BenchError, match="which are none of its benches"):
        bench.Benched("idulc_universal_1", (), None, None, None, ("nokit_transient",), ("universal_1_modes",))


def test_the_level_down_has_the_ports_of_the_level_up():
    assert bench.cell_ports("idulc_leveldown_1") == bench.cell_ports("idulc_levelup_1")


# ----------------------------------------------------------------------------
# Reading ngspice's output
# ----------------------------------------------------------------------------

def test_good_transient_output_gives_every_figure():
    figures = spice.figures(read("levelup_transient_good.log"), TRANSIENT_FIGURES, 25.0)
    assert list(figures) == TRANSIENT_FIGURES
    assert figures["rise_ps"] == 348.403 and figures["power_uw"] == 102.705
    assert figures["y_low_pct"] == 7.55036e-09


def test_good_level_down_transient_output_gives_every_figure():
    figures = spice.figures(read("leveldown_transient_good.log"), DOWN_FIGURES, 25.0)
    assert list(figures) == DOWN_FIGURES
    assert figures["rise_ps"] == 121.63 and figures["power_uw"] == 43.5592
    assert figures["y_low_pct"] == 2.34077e-06


def test_good_sweep_output_gives_the_lowest_vddl():
    assert spice.figures(read("lowest_good.log"), ["vddl_v"], 25.0) == {"vddl_v": 0.85}


# A truncated output ends before the second transient, which gives the swing.
@pytest.mark.parametrize("log, message", [
    ("levelup_transient_missing.log",      "no figure power_uw"),
    ("levelup_transient_failed.log",       "the measures rise_delay failed"),
    ("levelup_transient_garbled.log",      "figure rise_ps is garbled"),
    ("levelup_transient_nan.log",          "figure power_10f_uw is garbled"),
    ("levelup_transient_twice.log",        "figure power_uw 2 times"),
    ("levelup_transient_truncated.log",    "no figure y_high_pct"),
    ("levelup_transient_error.log",        "ngspice: Error: unknown subckt"),
    ("levelup_transient_aborted.log",      "ngspice: doAnalyses: TRAN:  Timestep too small"),
    ("levelup_transient_warning.log",      "ngspice: Warning: upper limit"),
    ("levelup_transient_hot.log",          "ran at 125 C, not 25 C"),
    ("leveldown_transient_missing.log",    "no figure power_uw"),
    ("leveldown_transient_failed.log",     "the measures rise_delay failed"),
    ("leveldown_transient_garbled.log",    "figure rise_ps is garbled"),
    ("leveldown_transient_twice.log",      "figure power_uw 2 times"),
    ("leveldown_transient_truncated.log",  "no figure y_high_pct"),
])
def test_bad_transient_output_fails(log, message):
    figures = TRANSIENT_FIGURES if log.startswith("levelup") else DOWN_FIGURES
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.figures(read(log), figures, 25.0)


def test_sweep_output_without_an_analysis_fails():
    with pytest.raises(SpiceError, match="ran no analysis"):
        spice.figures(read("lowest_no_analysis.log"), ["vddl_v"], 25.0)


def test_empty_output_fails():
    with pytest.raises(SpiceError, match="ran no analysis"):
        spice.figures("", ["vddl_v"], 25.0)


def test_a_figure_that_is_a_prefix_of_another_is_read_alone():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nrise_200f_ps = 1.3e+03\n"
    with pytest.raises(SpiceError, match="no figure rise_ps"):
        spice.figures(text, ["rise_ps"], 25.0)


# ----------------------------------------------------------------------------
# Figure names
# ----------------------------------------------------------------------------

def test_transient_deck_prints_its_figures():
    assert sorted(bench.figure_names(deck("levelup_1_transient"))) == sorted(TRANSIENT_FIGURES)


def test_sweep_deck_prints_its_figure():
    assert bench.figure_names(deck("levelup_1_lowest_vddl")) == ["vddl_v"]


def test_level_down_transient_deck_prints_its_figures():
    assert sorted(bench.figure_names(deck("leveldown_1_transient"))) == sorted(DOWN_FIGURES)


def test_level_down_sweep_deck_prints_its_figure():
    assert bench.figure_names(deck("leveldown_1_lowest_input")) == ["input_v"]


@pytest.mark.parametrize("name, sweep", [
    ("levelup_1_transient",       False),
    ("levelup_1_lowest_vddl",     True),
    ("levelup_1_power_up",        True),
    ("leveldown_1_transient",     False),
    ("leveldown_1_lowest_input",  True),
    ("leveldown_1_power_up",      True),
    ("universal_1_modes",         False),
    ("universal_1_power_up",      True),
    ("nokit_bench",               False),
])
def test_sweeps_are_the_decks_that_loop(name, sweep):
    assert bench.is_sweep(name) is sweep


def test_deck_without_figures_fails():
    with pytest.raises(BenchError, match="prints no figure"):
        bench.figure_names(read("no_figures.sp"))


# ----------------------------------------------------------------------------
# Transient decks of the level converters
# ----------------------------------------------------------------------------
# Each deck runs two transients on the same copies: the first at 100 MHz in
# steps of 10 ps for the delays and the power, the second at 5 MHz in steps
# of 1 ns with 1 pF in place of 45 fF on X45F for the swing.

# Each deck's cell and the load on each copy
CONVERTERS = {
    "levelup_1_transient":   ("idulc_levelup_1",   {"10f": "10f", "45f": "{load}", "90f": "90f", "200f": "200f"}),
    "leveldown_1_transient": ("idulc_leveldown_1", {"10f": "10f", "45f": "{load}", "90f": "90f"}),
}
SWING_FIGURES = ["y_high_pct", "y_low_pct"]


@pytest.mark.parametrize("name", CONVERTERS)
def test_transient_deck_holds_each_load_on_supplies_of_its_own(name):
    cell, loads = CONVERTERS[name]
    text = deck(name)
    found, parts = deck_lines.instances(text, cell, bench.cell_ports(cell)), deck_lines.elements(text, "VC")
    assert sorted(found) == sorted(loads)
    for copy, load in loads.items():
        tag = copy.removesuffix("f")
        assert found[copy] == {"A": "a", "Y": f"y{tag}", "VDDL": f"vddl{tag}", "VDDH": f"vddh{tag}", "VSS": "0",
                               "VBB": f"vbb{tag}"}, copy
        assert parts[f"c{copy}"] == [f"y{tag}", "0", load], copy
        assert parts[f"vddl{tag}"] == [f"vddl{tag}", "0", "{vdd}"], copy
        assert parts[f"vddh{tag}"] == [f"vddh{tag}", "0", "{vddh}"], copy
        assert parts[f"vbb{tag}"] == [f"vbb{tag}", "0", "{vbb}"], copy


@pytest.mark.parametrize("name", CONVERTERS)
def test_transient_deck_puts_1_pf_on_x45f_for_its_second_transient_alone(name):
    text = deck(name)
    supply = "{vdd}" if name.startswith("levelup") else "{vddh}"
    assert re.findall(r"(?m)^\.param width=(\S+) period=(\S+) load=(\S+)$", text) == [("4.75n", "10n", "45f")]
    assert deck_lines.elements(text, "V")["va"] == ["a", "0", "PULSE(0", supply, "1n", "0.25n", "0.25n", "{width}",
                                                    "{period})"]
    first, second = re.split(r"(?m)^reset$", text.split(".control")[1])
    assert re.findall(r"(?m)^tran (\S+) (\S+)$", first) == [("10p", "42n")]
    assert re.findall(r"(?m)^tran (\S+) (\S+)$", second) == [("1n", "202n")]
    assert re.findall(r"(?m)^alterparam (\w+)=(\S+)$", first) == [
        ("width", "99.75n"), ("period", "200n"), ("load", "1p")]

    # A vector of the first transient is gone after the reset, so each of its
    # figures is printed before it.
    assert re.findall(r"(?m)^echo (\w+) =", second) == SWING_FIGURES


@pytest.mark.parametrize("name", CONVERTERS)
def test_transient_deck_runs_on_the_kits_cell_with_every_copy_on_the_adapter(name):
    cell, loads = CONVERTERS[name]
    entry = bench.benched(cell)
    kit = bench.KIT_NETLIST if entry.adapted == "whole" else case("kit_leveldown_good.spi")
    copies = re.findall(rf"(?m)^X(\w+)\s.*\s{entry.adapter}$", bench.kit_deck(deck(name), kit, entry))
    assert sorted(copy.lower() for copy in copies) == sorted(loads)


# ----------------------------------------------------------------------------
# Kit adapter
# ----------------------------------------------------------------------------

def test_adapter_takes_the_place_of_every_instance():
    lines = bench.kit_deck(read("small.sp")).split("\n")
    assert lines[0] == "small bench with two copies of the level-up"
    assert lines[2] == ".subckt sg13g2_levelup_adapter A Y VDDL VDDH VSS VBB"
    assert lines[3] == "XKIT VDDL VDDH VSS A Y sg13g2_LevelUp"
    assert lines[4] == ".ends sg13g2_levelup_adapter"
    instances = [line for line in lines if line.startswith("X") and line != lines[3]]
    assert instances == ["X1    a  y1  vddl  vddh  0  0  sg13g2_levelup_adapter",
                         "X2    a  y2  vddl  vddh  0  0  sg13g2_levelup_adapter"]
    assert not any("idulc_levelup_1" in line.lower() for line in lines if not line.startswith("*"))


def test_adapter_keeps_every_other_line():
    original = read("small.sp").split("\n")
    changed = bench.kit_deck(read("small.sp")).split("\n")
    assert len(changed) == len(original) + 4
    kept = [line for line in original if "levelup_1" not in line.lower()]
    assert all(line in changed for line in kept)


def test_adapter_follows_the_ports_of_the_cell_table():
    assert bench.cell_ports() == ["A", "Y", "VDDL", "VDDH", "VSS", "VBB"]


@pytest.mark.parametrize("name, message", [
    ("no_instance.sp",          "instantiates no idulc_levelup_1"),
    ("continued.sp",            "can't take its place: \\+ idulc_levelup_1"),
    ("instance_parameters.sp",  "can't take its place: X1 .* idulc_levelup_1 m=2"),
])
def test_deck_that_the_adapter_cannot_take_fails(name, message):
    with pytest.raises(BenchError, match=message):
        bench.kit_deck(read(name))


def test_instance_on_a_continuation_beside_another_fails():
    text = read("small.sp").replace("X1    a  y1  vddl  vddh  0  0  idulc_levelup_1",
                                    "X1    a  y1  vddl  vddh  0  0\n+ idulc_levelup_1")
    with pytest.raises(BenchError, match="can't take its place: \\+ idulc_levelup_1"):
        bench.kit_deck(text)


@pytest.mark.parametrize("name, message", [
    ("kit_reordered.spi",        "has the ports iovdd vdd vss i o"),
    ("kit_without_levelup.spi",  "defines sg13g2_LevelUp 0 times"),
    ("kit_twice.spi",            "defines sg13g2_LevelUp 2 times"),
    ("nokit.spi",                "kit's netlist is not at"),
])
def test_kit_netlist_that_does_not_fit_fails(name, message):
    with pytest.raises(BenchError, match=message):
        bench.kit_deck(read("small.sp"), case(name))


def test_the_kit_holds_the_level_up_with_its_ports():
    assert bench.kit_ports() == ["vdd", "iovdd", "vss", "i", "o"]


def test_kit_run_includes_the_kit_netlist_by_its_path():
    point = bench.points()[0]
    text, names = bench.compose(bench.KIT_CELL, "levelup_1_lowest_vddl", point)
    assert f'.include "{bench.KIT_NETLIST.resolve()}"' in text.split("\n")
    assert "XDUT   a  y  vddl  vddh  0  vbb  sg13g2_levelup_adapter" in text
    assert names == ["vddl_v"]


# ----------------------------------------------------------------------------
# Kit core adapter
# ----------------------------------------------------------------------------

def test_core_adapter_holds_the_core_on_our_ports():
    assert bench.adapter(case("kit_leveldown_good.spi"), leveldown()) == [
        "* sg13g2_LevelDown without sg13g2_SecondaryProtection, on the ports of idulc_leveldown_1",
        ".subckt sg13g2_leveldown_core_adapter A Y VDDL VDDH VSS VBB",
        "Xn_in VSS A padres_n VSS sg13_hv_nmos l=0.45um w=2.65um",
        "Xp_in VDDL A padres_n VDDL sg13_hv_pmos l=0.45um w=4.65um",
        "Xn_out Y padres_n VSS VSS sg13_lv_nmos l=0.13um w=2.75um",
        "Xp_out Y padres_n VDDL VDDL sg13_lv_pmos l=0.13um w=4.75um",
        ".ends sg13g2_leveldown_core_adapter"]


@pytest.mark.parametrize("name, message", [
    ("kit_leveldown_missing.spi",         "defines sg13g2_LevelDown 0 times"),
    ("kit_leveldown_twice.spi",           "defines sg13g2_LevelDown 2 times"),
    ("kit_leveldown_no_protection.spi",   "holds 0 instances of sg13g2_SecondaryProtection"),
    ("kit_leveldown_two_protections.spi", "holds 2 instances of sg13g2_SecondaryProtection"),
    ("kit_leveldown_garbled.spi",         "does not understand: \\+ w=2.75um"),
    ("kit_leveldown_ports.spi",           "has the ports iovdd iovss vdd vss pad core"),
    ("kit_leveldown_on_pad.spi",          "connects Xclamp to pad"),
    ("kit_leveldown_no_ends.spi",         "sg13g2_LevelDown has no .ends"),
    ("nokit.spi",                         "kit's netlist is not at"),
])
def test_kit_netlist_that_the_core_adapter_cannot_take_fails(name, message):
    with pytest.raises(BenchError, match=message):
        bench.adapter(case(name), leveldown())


def test_kit_level_down_deck_names_the_core_adapter():
    lines = bench.kit_deck(deck("leveldown_1_lowest_input"), case("kit_leveldown_good.spi"), leveldown()).split("\n")
    assert lines[0] == "idulc_leveldown_1 lowest input level"
    assert lines[2] == ".subckt sg13g2_leveldown_core_adapter A Y VDDL VDDH VSS VBB"
    assert "XDUT   a  y  vddl  vddh  0  vbb  sg13g2_leveldown_core_adapter" in lines
    assert not any("sg13g2_SecondaryProtection" in line for line in lines if not line.startswith("*"))


def test_the_kits_level_down_core_is_four_devices():
    lines = bench.adapter(bench.KIT_NETLIST, leveldown())
    assert lines[1] == ".subckt sg13g2_leveldown_core_adapter A Y VDDL VDDH VSS VBB"
    assert len(lines) == 7 and all(re.search(r" sg13_(lv|hv)_(n|p)mos ", line) for line in lines[2:6])


def test_kit_level_down_run_includes_no_kit_netlist():
    point = bench.points()[0]
    text, names = bench.compose("sg13g2_LevelDown", "leveldown_1_lowest_input", point)
    assert not any(line.startswith(".include") for line in text.split("\n"))
    assert ".subckt sg13g2_leveldown_core_adapter A Y VDDL VDDH VSS VBB" in text
    assert not any("sg13g2_SecondaryProtection" in line for line in text.split("\n") if not line.startswith("*"))
    assert names == ["input_v"]


def test_bench_of_another_cell_fails():
    with pytest.raises(BenchError, match="idulc_leveldown_1 has no bench levelup_1_transient"):
        bench.compose("idulc_leveldown_1", "levelup_1_transient", bench.points()[0])


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vddh, temp, name", [
    (None, None,  "typ_1p20V_3p30V_25C"),
    (3.0,  -40.0, "typ_1p20V_3p30V_25C_vddh3p0_tempm40"),
    (3.6,  125.0, "typ_1p20V_3p30V_25C_vddh3p6_temp125"),
    (3.25, 12.5,  "typ_1p20V_3p30V_25C_vddh3p25_temp12p5"),
])
def test_point_names(vddh, temp, name):
    assert bench.point_name(TYPICAL, vddh, temp) == name


def test_point_with_only_one_condition_fails():
    with pytest.raises(BenchError, match="needs both"):
        bench.point_name(TYPICAL, vddh=3.0)


def test_points_are_the_corners_then_the_worst_points():
    found = bench.points(case("corners.toml"), case("worst_good.toml"))
    assert [point.name for point in found] == [
        "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C",
        "slow_1p08V_3p00V_125C_vddh3p0_tempm40", "slow_1p08V_3p00V_125C_vddh3p0_temp125",
        "slow_1p08V_3p00V_125C_vddh3p6_tempm40", "slow_1p08V_3p00V_125C_vddh3p6_temp125"]
    worst = found[2]
    assert (worst.vddl, worst.vddh, worst.temp, worst.corner.process) == (1.08, 3.0, -40.0, "ss")


def test_the_project_has_six_points():
    found = bench.points()
    assert len(found) == 6 and len({point.name for point in found}) == 6
    assert [point.name for point in found[3:]] == ["slow_1p08V_3p00V_125C_vddh3p0_tempm40",
                                                   "slow_1p08V_3p00V_125C_vddh3p6_tempm40",
                                                   "slow_1p08V_3p00V_125C_vddh3p6_temp125"]


def test_worst_rows_join_their_points():
    name, found = bench.worst_conditions(case("worst_differ.toml"))
    assert name == "slow_1p08V_3p00V_125C"
    assert found == ((3.0, -40.0), (3.0, 125.0), (3.0, 150.0), (3.6, -40.0), (3.6, 125.0), (3.6, 150.0))


@pytest.mark.parametrize("name, message", [
    ("worst_two_corners.toml",      "name different corners"),
    ("worst_none.toml",             "no row of levelup_1_transient"),
    ("worst_garbled.toml",          "no readable rows"),
    ("worst_other_condition.toml",  "needs one corner and at"),
    ("worst_text.toml",             "not numbers"),
    ("nokit.toml",                  "limits file not found"),
])
def test_unusable_worst_rows_fail(name, message):
    with pytest.raises(BenchError, match=message):
        bench.worst_conditions(case(name))


def test_worst_corner_missing_from_the_corners_fails():
    with pytest.raises(BenchError, match="name the corner nokit_corner"):
        bench.points(case("corners.toml"), case("worst_unknown_corner.toml"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_run_without_a_netlist_fails_and_leaves_no_result(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "nothing")
    job = bench.Job(bench.CELL, "levelup_1_transient", bench.points()[0], tmp_path)
    job.result.parent.mkdir(parents=True)
    job.result.write_text("{}")
    with pytest.raises(BenchError, match="netlist of idulc_levelup_1 is not at"):
        bench.run(job)
    assert not job.result.exists()


def test_every_kit_cell_deck_and_point_is_a_job(tmp_path):
    found = bench.jobs(tmp_path, bench.points())
    assert len(found) == 2 * 6 + 2 * 3
    assert len(set(found)) == len(found)
    assert found[0].bench == "levelup_1_transient"
    assert found[0].result == tmp_path / "sg13g2_LevelUp" / "levelup_1_transient" / "typ_1p20V_3p30V_25C.json"
    assert found[0].folder == tmp_path / "sg13g2_LevelUp" / "levelup_1_transient" / "typ_1p20V_3p30V_25C"


def test_the_level_down_runs_at_the_named_corners_alone(tmp_path):
    found = bench.jobs(tmp_path, bench.points())
    down = [job for job in found if job.cell == "sg13g2_LevelDown"]
    corners = [corner.name for corner in cells.corners()]
    assert len(down) == 2 * 3
    assert all(job.point.name in corners and job.point.named for job in down)
    assert {job.cell for job in found if job.point.name not in corners} == {"sg13g2_LevelUp"}


@pytest.mark.parametrize("kit, name", [
    ("sg13g2_LevelUp",   "levelup_1_power_up"),
    ("sg13g2_LevelDown", "leveldown_1_power_up"),
])
def test_no_job_runs_a_power_up_deck(tmp_path, kit, name):
    found = bench.jobs(tmp_path, bench.points())
    assert any(job.cell == kit for job in found)
    assert not any(job.bench == name for job in found)


def test_the_kit_level_up_runs_its_decks_at_the_worst_points(tmp_path):
    found = bench.jobs(tmp_path, bench.points())
    worst = {(job.cell, job.bench) for job in found if not job.point.named}
    assert worst == {("sg13g2_LevelUp", name) for name in ("levelup_1_transient", "levelup_1_lowest_vddl")}


@pytest.mark.parametrize("kit, name", [
    ("sg13g2_LevelUp",   "levelup_1_power_up"),
    ("sg13g2_LevelDown", "leveldown_1_power_up"),
])
def test_power_up_deck_on_the_kits_cell_fails(kit, name):
    with pytest.raises(BenchError, match=f"{name} names the internal nodes of idulc_.*, so it can't run on {kit}"):
        bench.compose(kit, name, bench.points()[0])


def test_power_up_deck_on_our_cell_includes_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path)
    netlist = tmp_path / "idulc_levelup_1.spice"
    netlist.write_text("* stand-in\n")
    text, names = bench.compose("idulc_levelup_1", "levelup_1_power_up", bench.points()[0])
    assert f'.include "{netlist.resolve()}"' in text.split("\n")
    assert names == printed(UP)


def test_the_kit_level_down_files_under_its_own_name(tmp_path):
    job = next(job for job in bench.jobs(tmp_path, bench.points()) if job.cell == "sg13g2_LevelDown")
    assert job.result.parent.parent == tmp_path / "sg13g2_LevelDown"


def test_sweeps_run_first(tmp_path):
    found = [job.bench for job in bench.in_run_order(bench.jobs(tmp_path, bench.points()))]
    sweeps = 6 + 3
    assert set(found[:sweeps]) == {"levelup_1_lowest_vddl", "leveldown_1_lowest_input"}
    assert set(found[sweeps:]) == {"levelup_1_transient", "leveldown_1_transient"}


def test_failed_run_exits_non_zero_naming_its_point(tmp_path, monkeypatch, capsys):
    point = bench.Point("typ_1p20V_3p30V_25C", TYPICAL, 3.3, 25.0)
    monkeypatch.setattr(bench, "jobs",
                        lambda outdir, found: [bench.Job(bench.KIT_CELL, "nokit_bench", point, Path(outdir))])
    assert bench.main(["--kit", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL sg13g2_LevelUp nokit_bench typ_1p20V_3p30V_25C: the deck of bench nokit_bench is not at" in out
    assert "runs 1, failed 1" in out


# ----------------------------------------------------------------------------
# Decks on ideal cells
# ----------------------------------------------------------------------------

def simulate(name, cell_files, tmp_path):
    text = spice.compose(TYPICAL, deck(name), cell_files)
    return spice.figures(spice.run(text, tmp_path / "run"), bench.figure_names(deck(name)), 25.0)


def switched(name, tmp_path, rise_ohms, fall_ohms):
    """The figures of transient deck NAME on the switch stand-in of its cell, with these edges."""
    parameters = tmp_path / "parameters.spice"
    parameters.write_text(f".param rise_ohms={rise_ohms!r} fall_ohms={fall_ohms!r}\n")
    return simulate(name, [parameters, case(name.replace("_1_transient", "_transient_cell.spice"))], tmp_path)


def test_transient_power_is_the_supplies_and_the_load(tmp_path):
    figures = simulate("levelup_1_transient", [case("switch_cell.spice")], tmp_path)
    static = 1e6 * 1.2 ** 2 / 12e3
    load = {load: 1e6 * load * 3.3 ** 2 * 100e6 for load in (10e-15, 45e-15, 90e-15)}
    assert figures["power_10f_uw"] == pytest.approx(static + load[10e-15], rel=1e-3)
    assert figures["power_uw"]     == pytest.approx(static + load[45e-15], rel=1e-3)
    assert figures["power_90f_uw"] == pytest.approx(static + load[90e-15], rel=1e-3)
    assert figures["internal_uw"]  == pytest.approx(static, rel=1e-3)


def test_transient_swing_and_delays_follow_the_edges(tmp_path):
    figures = simulate("levelup_1_transient", [case("skewed_cell.spice")], tmp_path)
    high, down = 99e3 / (1e3 + 99e3), 1 / (1 / 2e3 + 1 / 99e3)

    def rise(load):
        return 1e12 * (1 / (1 / 1e3 + 1 / 99e3)) * load * math.log(high / (high - 0.5))

    def fall(load):
        return 1e12 * down * load * math.log(high / 0.5)

    assert figures["y_high_pct"] == pytest.approx(100 * high, abs=1e-3)
    assert figures["y_low_pct"] == pytest.approx(0, abs=1e-3)

    # An ideal switch acts at the step before its threshold, so allow one step of 10 ps.
    assert figures["rise_ps"]      == pytest.approx(rise(45e-15),  abs=10)
    assert figures["fall_ps"]      == pytest.approx(fall(45e-15),  abs=10)
    assert figures["rise_200f_ps"] == pytest.approx(rise(200e-15), abs=10)
    assert figures["fall_200f_ps"] == pytest.approx(fall(200e-15), abs=10)


@pytest.mark.parametrize("name", CONVERTERS)
def test_transient_swing_and_delays_follow_a_slow_rise(name, tmp_path):
    # Through 25 kOhm, Y climbs towards its supply with a time constant of
    # 25 ns at 1 pF, so its level 100 ns after the edge shows both the load
    # and the time. At 45 fF it would be settled. The corners of the input's
    # ramp at 1 ns and 1.25 ns are time points, so the switch acts within
    # 0.125 ns of the crossing, which moves the level by at most 0.01 % of
    # the supply. The check allows twice that for the steps of 1 ns.
    figures = switched(name, tmp_path, 25e3, 1e3)
    expected = 100 * (1 - math.exp(-(101e-9 - 1.125e-9) / (25e3 * 1e-12)))
    assert figures["y_high_pct"] == pytest.approx(expected, abs=0.02)
    assert figures["y_low_pct"] == pytest.approx(0, abs=1e-3)

    # The switches act as A crosses half of its supply, so each delay at
    # 45 fF is the RC to half of Y's. The edges differ by far more than a
    # step of 10 ps, so a deck that swapped them would miss both.
    assert figures["rise_ps"] == pytest.approx(1e12 * 25e3 * 45e-15 * math.log(2), abs=10)
    assert figures["fall_ps"] == pytest.approx(1e12 * 1e3 * 45e-15 * math.log(2), abs=10)


def sweep(tmp_path, **shares):
    """vddl_v of the sweep deck on the threshold cell with SHARES of VDDH."""
    values = {"threshold": 1.155, "revival": 0.0, "above_high": 1.0, "below_high": 0.5,
              "above_low": 0.0, "below_low": 0.0} | shares
    parameters = tmp_path / "parameters.spice"
    parameters.write_text(".param " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n")
    return simulate("levelup_1_lowest_vddl", [parameters, case("threshold_cell.spice")], tmp_path)["vddl_v"]


def test_sweep_takes_a_high_level_just_above_95_percent(tmp_path):
    assert sweep(tmp_path, above_high=0.951, below_high=0.949) == pytest.approx(1.16)


def test_sweep_refuses_a_high_level_just_below_95_percent(tmp_path):
    assert sweep(tmp_path, above_high=0.949, below_high=0.951) == pytest.approx(1.21)


def test_sweep_takes_a_low_level_just_below_5_percent(tmp_path):
    assert sweep(tmp_path, above_low=0.049, below_low=0.051) == pytest.approx(1.16)


def test_sweep_refuses_a_low_level_just_above_5_percent(tmp_path):
    assert sweep(tmp_path, above_low=0.051, below_low=0.049) == pytest.approx(1.21)


def test_sweep_stops_at_the_first_failure(tmp_path):
    assert sweep(tmp_path, revival=1.105) == pytest.approx(1.16)


def test_sweep_fails_the_row_when_the_corner_vddl_fails(tmp_path):
    assert sweep(tmp_path, threshold=1.25) == pytest.approx(1.21)


def test_sweep_ends_at_its_floor(tmp_path):
    assert sweep(tmp_path, threshold=0.0) == pytest.approx(0.30)


# ----------------------------------------------------------------------------
# Level-down decks on ideal cells
# ----------------------------------------------------------------------------

def test_level_down_power_is_the_supplies_and_the_load(tmp_path):
    figures = simulate("leveldown_1_transient", [case("leveldown_switch_cell.spice")], tmp_path)
    static = 1e6 * 3.3 ** 2 / 1.1e6
    load = {load: 1e6 * load * 1.2 ** 2 * 100e6 for load in (10e-15, 45e-15, 90e-15)}
    assert figures["power_10f_uw"] == pytest.approx(static + load[10e-15], rel=1e-3)
    assert figures["power_uw"]     == pytest.approx(static + load[45e-15], rel=1e-3)
    assert figures["power_90f_uw"] == pytest.approx(static + load[90e-15], rel=1e-3)
    assert figures["internal_uw"]  == pytest.approx(static, rel=1e-3)


def input_sweep(tmp_path, **shares):
    """input_v of the level-down sweep deck on the threshold cell with SHARES of VDDL."""
    values = {"threshold": 3.255, "revival": 0.0, "above_high": 1.0, "below_high": 0.5, "low": 0.0} | shares
    parameters = tmp_path / "parameters.spice"
    parameters.write_text(".param " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n")
    files = [parameters, case("leveldown_threshold_cell.spice")]
    return simulate("leveldown_1_lowest_input", files, tmp_path)["input_v"]


def test_input_sweep_takes_a_high_level_just_above_95_percent(tmp_path):
    assert input_sweep(tmp_path, above_high=0.951, below_high=0.949) == pytest.approx(3.26)


def test_input_sweep_refuses_a_high_level_just_below_95_percent(tmp_path):
    assert input_sweep(tmp_path, above_high=0.949, below_high=0.951) == pytest.approx(3.31)


def test_input_sweep_takes_a_low_level_just_below_5_percent(tmp_path):
    assert input_sweep(tmp_path, low=0.049) == pytest.approx(3.26)


def test_input_sweep_refuses_a_low_level_just_above_5_percent(tmp_path):
    assert input_sweep(tmp_path, low=0.051) == pytest.approx(3.31)


def test_input_sweep_stops_at_the_first_failure(tmp_path):
    assert input_sweep(tmp_path, revival=3.205) == pytest.approx(3.26)


def test_input_sweep_fails_the_row_when_vddh_fails(tmp_path):
    assert input_sweep(tmp_path, threshold=3.35) == pytest.approx(3.31)


def test_input_sweep_ends_at_its_floor(tmp_path):
    assert input_sweep(tmp_path, threshold=0.0) == pytest.approx(0.30)


# ----------------------------------------------------------------------------
# Power sequencing decks
# ----------------------------------------------------------------------------
# Each deck runs on a behavioural stand-in of its cell, whose figures follow
# by hand from the parameters that the test writes beside it. In each
# stand-in 1 GOhm draws 3.3 nA from VDDH and 1.2 nA from VDDL.

NAMED_TYPICAL = cells.corner("typ_1p20V_3p30V_25C")
CDL           = ROOT / "cdl"
LIMITS        = ROOT / "signoff" / "central.limits.toml"


@dataclass(frozen=True)
class Sequenced:
    bench: str              # the deck
    cell: str               # our cell, whose internal nodes the deck names
    cases: str              # prefix of the deck's test cases
    figures: tuple          # Y after the ramp up, Y off the rail, off-supply current, static current
    rail: str               # Y after the ramp down, which no row reads
    held_na: float          # resistor current of the supply that stays up
    input_na: float         # resistor current of the input's supply
    input_volts: float      # the input's supply at the typical corner
    moving: tuple           # nodes that the moving stand-in charges


UP = Sequenced(
    bench       = "levelup_1_power_up",
    cell        = "idulc_levelup_1",
    cases       = "power_up_levelup",
    figures     = ("vddh_ramp_y_pct", "vddl_ramp_down_off_rail_pct", "vddl_off_vddh_na", "static_na"),
    rail        = "vddl_ramp_down_y_pct",
    held_na     = 3.3,
    input_na    = 1.2,
    input_volts = 1.2,
    moving      = ("y", "x", "step3"),
)
DOWN = Sequenced(
    bench       = "leveldown_1_power_up",
    cell        = "idulc_leveldown_1",
    cases       = "power_up_leveldown",
    figures     = ("vddl_ramp_y_pct", "vddh_ramp_down_off_rail_pct", "vddh_off_vddl_na", "static_na"),
    rail        = "vddh_ramp_down_y_pct",
    held_na     = 1.2,
    input_na    = 3.3,
    input_volts = 3.3,
    moving      = ("y", "off"),
)


def printed(deck):
    """The figures of DECK in the order that it prints them."""
    return [*deck.figures[:2], deck.rail, *deck.figures[2:]]

EACH_DECK = pytest.mark.parametrize("deck", [UP, DOWN], ids=["levelup", "leveldown"])

# Stand-in parameters that add nothing to the resistors' figures
QUIET = {"gap_high": 0, "low_slow": 0, "low_fast": 0, "held_high_na": 0, "held_low_na": 0,
         "input_high_na": 0, "input_low_na": 0, "lag": 0, "keep_na": 0, "ab_ohms": 1e6}


def power_up_output(deck, cell_file, tmp_path, parameters):
    """ngspice's output of DECK at the typical corner on the stand-in CELL_FILE."""
    values = tmp_path / "parameters.spice"
    values.write_text(".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items()) + "\n")
    text = spice.compose(NAMED_TYPICAL, deck_text(deck.bench), [values, case(cell_file)])
    return spice.run(text, tmp_path / "run")


def power_up(deck, tmp_path, **changes):
    """The figures of DECK on its stand-in with CHANGES to QUIET."""
    output = power_up_output(deck, f"{deck.cases}_cell.spice", tmp_path, QUIET | changes)
    return spice.figures(output, deck.figures, 25.0)


def deck_text(name):
    return bench.deck_path(name).read_text()


def hand(deck, changes):
    """The figures of DECK's stand-in with CHANGES to QUIET, from its design.

    Y after the ramp up is low_fast in uf and low_slow in us. Y off the rail
    is gap_high in dfh and dsh, and low_slow in dfl and dsl. x is high in
    dfh, dsh and sh alone, and A is high in sh alone.
    """
    shares = QUIET | changes
    held   = max(shares["held_high_na"], shares["held_low_na"])
    static = max(shares["held_high_na"] + shares["input_high_na"], shares["held_low_na"] + shares["input_low_na"])
    return {deck.figures[0]: 100 * max(shares["low_fast"], shares["low_slow"]),
            deck.figures[1]: 100 * max(shares["gap_high"], shares["low_slow"]),
            deck.figures[2]: deck.held_na + held,
            deck.figures[3]: deck.held_na + deck.input_na + static}


def limit(deck, name):
    """The highest value of DECK's figure NAME in the locked limits."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == f"{deck.bench}.{name}"]
    assert len(rows) == 1 and "max" in rows[0], f"{deck.bench}.{name} has no single row with a max"
    return rows[0]["max"]


def near_limits(deck, share):
    """Stand-in parameters that put each figure of DECK at SHARE of its limit."""
    y, rail, off, static = (share * limit(deck, name) for name in deck.figures)
    held = off - deck.held_na
    return {"low_fast": y / 100, "gap_high": rail / 100, "low_slow": 0.001, "held_high_na": held,
            "input_high_na": static - deck.held_na - deck.input_na - held}


# Unequal cases in both orders. In the first, uf, dfh, the cases with x high
# and sh hold the highest of their figures. In the second, us, dfl, the
# cases with x low and sl hold it.
ORDERS = {
    "first":  {"low_fast": 0.03,  "low_slow": 0.02,  "gap_high": 0.025, "held_high_na": 4, "held_low_na": 1,
               "input_high_na": 20, "input_low_na": 10},
    "second": {"low_fast": 0.015, "low_slow": 0.025, "gap_high": 0.02,  "held_high_na": 1, "held_low_na": 4,
               "input_high_na": 10, "input_low_na": 20},
}


# Deck text

def deck_list(text, name):
    """The words of the control section's `set NAME = ( ... )`."""
    found = re.findall(rf"(?m)^\s*set\s+{name}\s*=\s*\((.*)\)\s*$", text)
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return found[0].split()


def internal_nets(cell):
    """The nets of CELL's committed schematic netlist less its ports, in lower case."""
    lines = [line for line in (CDL / f"{cell}.cdl").read_text().split("\n") if line.strip() and not line.startswith("*")]
    ports = {port.lower() for port in lines[0].split()[2:]}
    assert lines[0].lower().startswith(f".subckt {cell}") and lines[-1].lower() == ".ends"
    assert all(line.startswith("M") for line in lines[1:-1])
    return {net.lower() for line in lines[1:-1] for net in line.split()[1:5]} - ports


@EACH_DECK
def test_power_up_deck_prints_its_five_figures(deck):
    assert bench.figure_names(deck_text(deck.bench)) == printed(deck)


@EACH_DECK
def test_power_up_deck_watches_every_internal_net_of_the_cell(deck):
    text = deck_text(deck.bench)
    assert set(deck_list(text, "watched")) == internal_nets(deck.cell)
    assert set(deck_list(text, "seeded")) <= set(deck_list(text, "watched"))


@EACH_DECK
def test_power_up_deck_seeds_y_and_every_seeded_node_of_every_case(deck):
    text = deck_text(deck.bench)
    cases = deck_list(text, "cases")
    assert cases == ["uf", "us", "dfh", "dsh", "dfl", "dsl", "sh", "sl"]
    for name in cases:
        assert re.search(rf"(?im)^x{name}\s.*\s{deck.cell}\s*$", text), name
        assert re.search(rf"(?i)v\(y_{name}\)={{seed_y_{name}}}", text), name
        for node in deck_list(text, "seeded"):
            assert re.search(rf"(?i)v\(x{name}\.{node}\)={{seed_{node}_{name}}}", text), f"{name} {node}"


# Figures known by hand

@EACH_DECK
def test_power_up_figures_are_the_resistors_and_the_y_shares(deck, tmp_path):
    figures = power_up(deck, tmp_path, gap_high=0.01, low_slow=0.02, low_fast=0.03)
    assert figures == pytest.approx({deck.figures[0]: 3.0, deck.figures[1]: 2.0,
                                     deck.figures[2]: deck.held_na, deck.figures[3]: 4.5}, rel=1e-5)


# The highest Y after the ramp downs is in dfh and dsh (x high) in the first
# order and in dfl and dsl (x low) in the second.
RAIL_ORDERS = {"first": {"gap_high": 0.1, "low_slow": 0.8}, "second": {"gap_high": 0.3, "low_slow": 0.8}}


@EACH_DECK
@pytest.mark.parametrize("order", sorted(RAIL_ORDERS))
def test_power_up_y_after_the_ramp_down_is_the_highest_in_either_order(deck, order, tmp_path):
    shares = RAIL_ORDERS[order]
    output = power_up_output(deck, f"{deck.cases}_cell.spice", tmp_path, QUIET | shares)
    figures = spice.figures(output, [deck.rail], 25.0)
    assert figures[deck.rail] == pytest.approx(100 * max(1 - shares["gap_high"], shares["low_slow"]), rel=1e-5)


@EACH_DECK
@pytest.mark.parametrize("share", [1.002, 0.998], ids=["past", "within"])
def test_power_up_figures_just_past_and_just_within_each_limit(deck, share, tmp_path):
    figures = power_up(deck, tmp_path, **near_limits(deck, share))
    for name in deck.figures:
        assert figures[name] == pytest.approx(share * limit(deck, name), rel=1e-5), name
        assert (figures[name] > limit(deck, name)) is (share > 1), name


@EACH_DECK
@pytest.mark.parametrize("order", ORDERS)
def test_power_up_figures_take_the_highest_case_in_either_order(deck, order, tmp_path):
    figures = power_up(deck, tmp_path, **ORDERS[order])
    assert figures == pytest.approx(hand(deck, ORDERS[order]), rel=1e-5)


def test_power_up_run_writes_the_figures_of_our_cell(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    shares = {"gap_high": 0.01, "low_slow": 0.02, "low_fast": 0.03} | ORDERS["first"]
    values = ".param " + " ".join(f"{name}={value!r}" for name, value in (QUIET | shares).items())
    (netlists / "idulc_levelup_1.spice").write_text(values + "\n" + read("power_up_levelup_cell.spice"))
    monkeypatch.setattr(bench, "EXTRACTED", netlists)

    point = next(point for point in bench.points() if point.name == NAMED_TYPICAL.name)
    job = bench.Job("idulc_levelup_1", "levelup_1_power_up", point, tmp_path / "bench")
    figures = bench.run(job)
    record = json.loads(job.result.read_text())
    expected = hand(UP, shares) | {UP.rail: 100 * max(1 - shares["gap_high"], shares["low_slow"])}
    assert record["figures"] == figures == pytest.approx(expected, rel=1e-5)
    assert (record["bench"], record["point"], record["deck"]) == (job.bench, point.name, "benches/levelup_1_power_up.sp")


# Settling

def moving(deck, tmp_path, until_s=1.0, **charges):
    """ngspice's output of DECK on its moving stand-in, each node charged by CHARGES in nA."""
    parameters = {f"charge_{node}": 0 for node in deck.moving} | charges | {"until_s": until_s}
    return power_up_output(deck, f"{deck.cases}_moving_cell.spice", tmp_path, parameters)


def transients(output):
    return len([rows for rows in re.findall(r"No\. of Data Rows : (\d+)", output) if int(rows) > 1])


def resistors(deck):
    return {deck.figures[0]: 0, deck.figures[1]: 0, deck.figures[2]: deck.held_na, deck.figures[3]: 4.5}


@pytest.mark.parametrize("deck, node", [(UP, node) for node in UP.moving] + [(DOWN, node) for node in DOWN.moving],
                         ids=[f"levelup-{node}" for node in UP.moving] + [f"leveldown-{node}" for node in DOWN.moving])
def test_power_up_node_moving_just_past_1_mv_a_ms_prints_no_figure(deck, node, tmp_path):
    output = moving(deck, tmp_path, **{f"charge_{node}": 0.101})
    assert transients(output) == 4 and "not settled" in output
    with pytest.raises(SpiceError, match=f"printed no figure {deck.figures[0]}"):
        spice.figures(output, deck.figures, 25.0)


# Only the level-up deck watches nodes that it does not seed (its bias
# chain), so only there can a node settle by the transient's measure and
# leave the operating point alone.

def test_power_up_node_moving_just_within_1_mv_a_ms_settles_at_once(tmp_path):
    output = moving(UP, tmp_path, **{f"charge_{UP.moving[-1]}": 0.099})
    assert transients(output) == 1
    assert spice.figures(output, UP.figures, 25.0) == pytest.approx(resistors(UP), rel=1e-5, abs=1e-9)


def test_power_up_node_that_stops_at_20_ms_settles_on_the_last_transient(tmp_path):
    output = moving(UP, tmp_path, until_s=20e-3, **{f"charge_{UP.moving[-1]}": 1})
    assert transients(output) == 4
    assert spice.figures(output, UP.figures, 25.0) == pytest.approx(resistors(UP), rel=1e-5, abs=1e-9)


# A seeded node that the transient counts settled still has to agree with
# the operating point, which puts the charged node back at 0 V.

@EACH_DECK
def test_power_up_seeded_node_settled_in_the_transient_but_not_at_the_operating_point_prints_no_figure(deck, tmp_path):
    node = deck.moving[-2] if deck is UP else deck.moving[-1]
    output = moving(deck, tmp_path, **{f"charge_{node}": 0.099})
    assert transients(output) == 1
    assert f"puts {node} at" in output
    with pytest.raises(SpiceError, match=f"printed no figure {deck.figures[0]}"):
        spice.figures(output, deck.figures, 25.0)


@EACH_DECK
def test_power_up_node_that_stops_at_24_ms_prints_no_figure(deck, tmp_path):
    output = moving(deck, tmp_path, until_s=24e-3, **{f"charge_{deck.moving[-1]}": 1})
    assert transients(output) == 4
    with pytest.raises(SpiceError, match="printed no figure"):
        spice.figures(output, deck.figures, 25.0)


# Operating point against the transient
# Y carries lag times the hidden node slow. After the input's supply falls,
# the transient leaves slow at that supply and the operating point puts it
# at 0 V, so that the two differ in Y by lag times the supply in dfh, dsh,
# dfl and dsl. With ab_ohms at 1 TOhm, ab does the same, and the deck
# compares it because it seeds it.

@EACH_DECK
def test_power_up_operating_point_just_within_1_mv_of_the_transient_gives_figures(deck, tmp_path):
    figures = power_up(deck, tmp_path, lag=0.99e-3 / deck.input_volts)
    assert figures == pytest.approx(resistors(deck), rel=1e-5, abs=1e-9)


@EACH_DECK
def test_power_up_operating_point_just_past_1_mv_from_the_transient_prints_no_figure(deck, tmp_path):
    with pytest.raises(SpiceError, match=f"printed no figure {deck.figures[0]}"):
        power_up(deck, tmp_path, lag=1.01e-3 / deck.input_volts)
    assert "the operating point of dfh puts Y at" in (tmp_path / "run" / "run.log").read_text()


@EACH_DECK
def test_power_up_operating_point_that_moves_an_internal_node_prints_no_figure(deck, tmp_path):
    # The supply that stays up draws keep_na while ab is at the input's
    # supply, so the transient ends at 20 nA more than the operating point.
    with pytest.raises(SpiceError, match="printed no figure"):
        power_up(deck, tmp_path, keep_na=20, ab_ohms=1e12)
    assert "the operating point of dfh puts ab at" in (tmp_path / "run" / "run.log").read_text()


# Plain operating points of tests/built/test_power_up_hand.py

STATIC_FIGURES = ["high_na", "low_na", "off_vddh_na", "high_y_v", "low_y_v", "off_y_v"]


@pytest.mark.parametrize("high_na, low_na", [(2.0, 1.0), (1.0, 2.0)])
def test_static_deck_gives_each_states_currents_by_hand(high_na, low_na, tmp_path):
    values = tmp_path / "parameters.spice"
    values.write_text(f".param high_na={high_na} low_na={low_na} off_na=0.5\n")
    files = [values, case("power_up_levelup_static_cell.spice")]
    text = spice.compose(NAMED_TYPICAL, read("power_up_levelup_static.sp"), files)
    figures = spice.figures(spice.run(text, tmp_path / "run"), STATIC_FIGURES, 25.0)
    assert figures == pytest.approx({"high_na": 4.5 + high_na, "low_na": 4.5 + low_na, "off_vddh_na": 3.8,
                                     "high_y_v": 3.3, "low_y_v": 0, "off_y_v": 0}, rel=1e-5, abs=1e-9)


# ngspice's output

@pytest.mark.parametrize("deck, off_na, static_na", [(UP, 0.10906, 0.543951), (DOWN, 0.317634, 0.312661)],
                         ids=["levelup", "leveldown"])
def test_good_power_up_output_gives_its_four_figures(deck, off_na, static_na):
    figures = spice.figures(read(f"{deck.cases}_good.log"), deck.figures, 25.0)
    assert list(figures) == list(deck.figures)
    assert (figures[deck.figures[2]], figures["static_na"]) == (off_na, static_na)


@EACH_DECK
@pytest.mark.parametrize("log, message", [
    ("truncated",    "printed no figure {off}"),
    ("twice",        "printed the figure static_na 2 times"),
    ("garbled",      "the figure {off} is garbled"),
    ("not_settled",  "printed no figure {y}"),
])
def test_bad_power_up_output_fails(deck, log, message):
    expected = message.format(y=deck.figures[0], off=deck.figures[2])
    with pytest.raises(SpiceError, match=re.escape(expected)):
        spice.figures(read(f"{deck.cases}_{log}.log"), deck.figures, 25.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_needs_kit(tmp_path):
    with pytest.raises(SystemExit):
        bench.main([str(tmp_path)])
