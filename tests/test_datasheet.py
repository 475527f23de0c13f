# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet writer on made-up bench results
# ----------------------------------------------------------------------------

import dataclasses
import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from idulc import cells, datasheet
from idulc.datasheet import DatasheetError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
UP    = datasheet.SHEETS["idulc_levelup_1"]
DOWN  = datasheet.SHEETS["idulc_leveldown_1"]

# The canned result, Liberty file and power-sequencing results of each sheet.
INPUTS = {
    UP.cell:   ("result.json",           "cap.lib",           "power_up_levelup_results.json"),
    DOWN.cell: ("leveldown_result.json", "leveldown_cap.lib", "power_up_leveldown_results.json"),
}
TYPICAL = "typ_1p20V_3p30V_25C"
SLOW    = "slow_1p08V_3p00V_125C"


# ----------------------------------------------------------------------------
# Made-up inputs
# ----------------------------------------------------------------------------

def points(sheet):
    """(point name, process, vddl, vddh, temp) of the three corners and, where run, four worst points."""
    found = [(corner.name, corner.process, corner.vddl, corner.vddh, corner.temp) for corner in cells.corners()]
    if not sheet.worst:
        return found
    slow = next(corner for corner in cells.corners() if corner.process == "ss")
    for vddh in (3.0, 3.6):
        for temp in (-40, 125):
            found.append((f"{slow.name}_vddh{vddh}_temp{temp}", "ss", slow.vddl, vddh, temp))
    return found


class Recorded:
    """Results kept as one JSON file a cell, bench and point, in place of a signoff run."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def results(self, cell, bench):
        found = {}
        for path in sorted((self.folder / cell / bench).glob("*.json")):
            try:
                result = json.loads(path.read_text())
                found[result["point"]] = result
            except (ValueError, KeyError, TypeError) as error:
                raise datasheet.DatasheetError(f"{path}: not a bench result ({error!r})") from None
        return found


def results(folder, sheet=UP, scale=1.0):
    template = json.loads((CASES / INPUTS[sheet.cell][0]).read_text())
    for cell in (sheet.cell, sheet.kit):
        for bench in (sheet.transient, sheet.lowest.bench):
            for point, process, vddl, vddh, temp in points(sheet):
                one = template | {"cell": cell, "bench": bench, "point": point, "process": process,
                                  "vddl": vddl, "vddh": vddh, "temp": temp}
                one["figures"] = {name: value * (scale if cell == sheet.kit else 1.0)
                                  for name, value in template["figures"].items()}
                place = folder / cell / bench
                place.mkdir(parents=True, exist_ok=True)
                (place / f"{point}.json").write_text(json.dumps(one))

    # Power sequencing, our cell alone
    for one in json.loads((CASES / INPUTS[sheet.cell][2]).read_text()):
        place = folder / one["cell"] / one["bench"]
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{one['point']}.json").write_text(json.dumps(one))
    return folder


def libs(folder, sheet=UP):
    paths = []
    for corner in cells.corners():
        path = folder / f"idulc_{corner.name}.lib"
        shutil.copy(CASES / INPUTS[sheet.cell][1], path)
        paths.append(str(path))
    return paths


def edit(path, change):
    one = json.loads(path.read_text())
    change(one)
    path.write_text(json.dumps(one))


def sheet_text(tmp_path, sheet, spec=None, scale=2.0):
    folder = results(tmp_path / "bench", sheet, scale)
    return datasheet.write(sheet, Recorded(folder), libs(tmp_path, sheet), "a test run", spec or datasheet.limits())


# ----------------------------------------------------------------------------
# idulc_levelup_1
# ----------------------------------------------------------------------------

def test_sheet_prints_both_cells_and_limits(tmp_path):
    text = datasheet.write(UP, Recorded(results(tmp_path / "bench", UP, 2.0)), libs(tmp_path), "a test run", datasheet.limits())
    assert "Every figure of idulc_levelup_1 on this page was made by a test run." in text
    assert "     - Rise\n     - sg13g2_LevelUp rise\n     - Fall" in text
    assert "     - 400\n     - 800\n     - 420\n     - 840\n     - at most 740" in text
    assert "     - at most 1800" in text
    assert "     - 85.0 (170.0)" in text
    assert "     - 27.1" in text
    assert "     - 80.35" in text


def test_levelup_sheet_names_its_worst_points_and_limits(tmp_path):
    text = sheet_text(tmp_path, UP)
    assert "Delays run from 50 % of VDDL on A to 50 % of VDDH on Y." in text
    assert "at VDDH 3.00 V and -40 C, and at VDDH 3.60 V and -40 C and 125 C. The slow corner itself " \
           "stands for VDDH 3.00 V and 125 C." in text
    assert "   * - ss, 1.08 V, 3.6 V, 125 C" in text
    assert "ss, 1.08 V, 3 V, 125 C" not in text
    assert "The specification requires at most 1 V at every point." in text
    assert "6 Lowest Stable VDDL\n--------------------\n" in text


def test_levelup_sheet_over_a_whole_grid_of_worst_points(tmp_path):
    spec = datasheet.limits()
    hot, corner = (SLOW, 3.6, 125.0), (SLOW, 3.0, 125.0)
    spec |= {(name, corner): value for (name, place), value in spec.items() if place == hot}
    text = sheet_text(tmp_path, UP, spec)
    assert "The worst points use the slow models with VDDL at its slow value, VDDH at 3.00 V and 3.60 V, " \
           "and -40 C and 125 C. The limit" in text
    assert len(re.findall(r"^   \* - ss, 1.08 V, 3 V, 125 C\n", text, re.M)) == 3


@pytest.mark.parametrize("damage", ["missing_point", "missing_worst_point", "missing_figure", "garbled", "no_kit"])
def test_missing_or_garbled_result_fails(tmp_path, damage):
    folder = results(tmp_path / "bench")
    target = folder / UP.cell / UP.transient / f"{TYPICAL}.json"
    if damage == "missing_point":
        target.unlink()
    elif damage == "missing_worst_point":
        (folder / UP.kit / UP.lowest.bench / f"{SLOW}_vddh3.6_temp-40.json").unlink()
    elif damage == "missing_figure":
        edit(target, lambda one: one["figures"].pop("fall_ps"))
    elif damage == "garbled":
        target.write_text("{ not json")
    else:
        shutil.rmtree(folder / UP.kit)
    with pytest.raises(DatasheetError):
        datasheet.write(UP, Recorded(folder), libs(tmp_path), "a test run", datasheet.limits())


@pytest.mark.parametrize("lib", ["no_unit.lib", "no_pin.lib", "absent.lib", "result.json"])
def test_liberty_without_unit_or_pin_fails(lib):
    with pytest.raises(DatasheetError):
        datasheet.capacitance(CASES / lib, "idulc_levelup_1", "A")


def test_liberty_capacitance_in_ff():
    assert datasheet.capacitance(CASES / "cap.lib", "idulc_levelup_1", "A") == pytest.approx(27.1)


def test_limits_come_from_the_locked_rows():
    spec = datasheet.limits()
    assert spec[("levelup_1_transient.rise_ps", "typ_1p20V_3p30V_25C")] == (None, 740)
    assert spec[("levelup_1_transient.rise_ps", "worst")] == (None, 1800)
    assert spec[("levelup_1_transient.y_high_pct", "every")] == (95, None)


# ----------------------------------------------------------------------------
# idulc_leveldown_1
# ----------------------------------------------------------------------------

def test_leveldown_sheet_is_written_whole(tmp_path):
    text = sheet_text(tmp_path, DOWN)

    # Function and conditions
    assert text.startswith("..\n   ----")
    assert "\n=================\nidulc_leveldown_1\n=================\n" in text
    assert "converts the pad-side input A, which swings between VSS and VDDH" in text
    assert "   * - A\n     - input\n     - VDDH\n     - 4.6\n     - 4.6\n     - 4.6" in text
    assert "Delays run from 50 % of VDDH on A to 50 % of VDDL on Y." in text

    # Delay at the named corners, against the binding rows
    assert "     - Rise\n     - sg13g2_LevelDown core rise\n     - Fall" in text
    assert "   * - typ_1p20V_3p30V_25C\n     - 300\n     - 600\n     - 310\n     - 620\n     - at most 420" in text
    assert "     - 620\n     - at most 680" in text
    assert "     - 620\n     - at most 260" in text

    # Power without a limit, swing and lowest input level
    assert "with the sg13g2_LevelDown core in brackets" in text
    assert "     - 12.0 (24.0)\n     - 20.0 (40.0)\n     - 31.0 (62.0)\n     - 6.5 (13.0)\n" in text
    assert "as a share of VDDL in percent. The specification requires the low level at most 5 % and the high level at least 95 %." in text
    assert "Output levels at 1 pF (% of VDDL)" in text
    assert "6 Lowest Input Level\n--------------------\n" in text
    assert "The lowest high level at which Y still reaches 95 % of VDDL and falls to 5 %" in text
    assert "   * - fast_1p32V_3p60V_m40C\n     - 0.72\n     - 1.44" in text

    # Paper and power sequencing
    assert "   * - Down-conversion delay (ps)\n     - 80.43\n     - 300 and 310" in text
    assert "   * - Lowest stable down-conversion input (V)\n     - 0.60\n     - 0.72" in text
    assert "\n8 Power Sequencing\n------------------\n" in text
    assert "With VDDH at 0 V the sense PMOS holds X at VDDL" in text


def test_leveldown_sheet_prints_only_what_it_has(tmp_path):
    text = sheet_text(tmp_path, DOWN)
    assert "Limit at 45 fF" not in text
    assert "200 fF" not in text
    assert "worst" not in text
    assert "   * - ss," not in text
    assert "V at every" not in text
    assert "goal" not in text
    assert "sg13g2_LevelUp" not in text


def test_leveldown_sheet_names_the_kit_core_only(tmp_path):
    text = sheet_text(tmp_path, DOWN)
    assert len(re.findall(r"sg13g2_LevelDown(?! core)", text)) == 1
    assert "the kit's sg13g2_LevelDown without its secondary protection (its series resistor and diodes)" in text
    assert "from the kit's schematic netlist at run time" in text


def test_leveldown_sheet_ignores_points_it_does_not_run(tmp_path):
    folder = results(tmp_path / "bench", DOWN)
    extra = folder / DOWN.cell / DOWN.transient / "slow_1p08V_3p00V_125C_vddh3p6_temp125.json"
    shutil.copy(folder / DOWN.cell / DOWN.transient / "slow_1p08V_3p00V_125C.json", extra)
    text = datasheet.write(DOWN, Recorded(folder), libs(tmp_path, DOWN), "a test run", datasheet.limits())
    assert "   * - ss," not in text


@pytest.mark.parametrize("damage", ["no_lowest", "no_kit_transient", "no_corner", "no_delay",
                                    "no_input_level", "text_figure", "garbled", "no_point_key"])
def test_leveldown_missing_or_garbled_result_fails(tmp_path, damage):
    folder = results(tmp_path / "bench", DOWN)
    transient = folder / DOWN.cell / DOWN.transient / f"{TYPICAL}.json"
    lowest = folder / DOWN.kit / DOWN.lowest.bench / "fast_1p32V_3p60V_m40C.json"
    if damage == "no_lowest":
        shutil.rmtree(folder / DOWN.cell / DOWN.lowest.bench)
    elif damage == "no_kit_transient":
        shutil.rmtree(folder / DOWN.kit / DOWN.transient)
    elif damage == "no_corner":
        lowest.unlink()
    elif damage == "no_delay":
        edit(transient, lambda one: one["figures"].pop("rise_ps"))
    elif damage == "no_input_level":
        edit(lowest, lambda one: one["figures"].pop("input_v"))
    elif damage == "text_figure":
        edit(lowest, lambda one: one["figures"].update(input_v="low"))
    elif damage == "garbled":
        lowest.write_text('{"point": "fast_1p32V_3p60V_m40C", ')
    else:
        edit(transient, lambda one: one.pop("point"))
    with pytest.raises(DatasheetError):
        datasheet.write(DOWN, Recorded(folder), libs(tmp_path, DOWN), "a test run", datasheet.limits())


@pytest.mark.parametrize("fall", [400, 440])
def test_unequal_edge_limits_fail_in_either_order(tmp_path, fall):
    spec = datasheet.limits()
    spec[("leveldown_1_transient.fall_ps", TYPICAL)] = (None, fall)
    with pytest.raises(DatasheetError, match="rise"):
        sheet_text(tmp_path, DOWN, spec)


@pytest.mark.parametrize("row", ["leveldown_1_transient.y_low_pct", "leveldown_1_transient.y_high_pct"])
def test_missing_swing_row_fails(tmp_path, row):
    spec = datasheet.limits()
    del spec[(row, "every")]
    with pytest.raises(DatasheetError):
        sheet_text(tmp_path, DOWN, spec)


def test_leveldown_liberty_capacitance_in_ff():
    assert datasheet.capacitance(CASES / "leveldown_cap.lib", "idulc_leveldown_1", "A") == pytest.approx(4.63)


def test_leveldown_limits_come_from_the_locked_rows():
    spec = datasheet.limits()
    assert spec[("leveldown_1_transient.rise_ps", "slow_1p08V_3p00V_125C")] == (None, 680)
    assert ("leveldown_1_transient.power_uw", TYPICAL) not in spec
    assert not any(key[0].startswith("leveldown_1_lowest_input.") for key in spec)


# ----------------------------------------------------------------------------
# Both sheets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_headings_are_numbered_and_underlined_to_length(tmp_path, sheet):
    lines = sheet_text(tmp_path, sheet).split("\n")
    headings = [(line, lines[index + 1]) for index, line in enumerate(lines[:-1])
                if re.fullmatch(r"-+", lines[index + 1])]
    assert [line.split(" ", 1)[0] for line, _ in headings] == [str(number) for number in range(1, 9)]
    assert all(len(rule) == len(line) for line, rule in headings)


def test_sheet_without_paper_figures_leaves_the_section_out(tmp_path):
    text = sheet_text(tmp_path, dataclasses.replace(DOWN, paper=()))
    assert "The Reference Paper" not in text
    assert "\n7 Power Sequencing\n" in text


# ----------------------------------------------------------------------------
# Power sequencing
# ----------------------------------------------------------------------------

MADE_UP = CASES / "power_up_limits.toml"


def made_up_limits():
    """The locked rows, with the power-sequencing rows of the made-up file in place of theirs."""
    return datasheet.limits() | datasheet.limits(MADE_UP)


def section(text, title):
    """The numbered section TITLE of a sheet, from its heading to the next or the end."""
    match = re.search(rf"^\d+ {title}\n-+\n.*?(?=^\d+ \S.*\n-+\n|\Z)", text, re.S | re.M)
    assert match, f"no section {title}"
    return match.group(0)


@pytest.mark.parametrize("sheet, expected", [(UP, "power_up_levelup_section.rst"),
                                             (DOWN, "power_up_leveldown_section.rst")],
                         ids=["levelup", "leveldown"])
def test_power_sequencing_section_is_written_whole(tmp_path, sheet, expected):
    text = sheet_text(tmp_path, sheet, made_up_limits())
    assert text.endswith(section(text, "Power Sequencing"))
    assert section(text, "Power Sequencing") == (CASES / expected).read_text()
    assert "Power-Down" not in text


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_power_sequencing_limits_follow_the_limits_file(tmp_path, sheet):
    text = section(sheet_text(tmp_path, sheet, made_up_limits()), "Power Sequencing")
    assert re.findall(r"- (at most \S+)\n", text) == ["at most 60", "at most 2", "at most 3", "at most 4"]


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_power_sequencing_limits_come_from_the_locked_rows(tmp_path, sheet):
    bench = sheet.sequencing.bench
    rows = tomllib.loads(datasheet.LIMITS.read_text())["spec"]
    locked = {row["figure"]: row["max"] for row in rows
              if row["figure"].startswith(bench + ".") and not row.get("stretch")}
    expected = [f"at most {locked[f'{bench}.{name}']:g}" for name, label in sheet.sequencing.rows]
    text = section(sheet_text(tmp_path, sheet), "Power Sequencing")
    assert re.findall(r"- (at most \S+)\n", text) == expected


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_power_sequencing_ignores_the_kit(tmp_path, sheet):
    folder = results(tmp_path / "bench", sheet)
    place = folder / sheet.kit / sheet.sequencing.bench
    place.mkdir(parents=True)
    (place / f"{TYPICAL}.json").write_text("{ not json")
    text = datasheet.write(sheet, Recorded(folder), libs(tmp_path, sheet), "a test run", datasheet.limits())
    assert "is not run on this bench, because the deck names the internal nodes" in text


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
@pytest.mark.parametrize("damage", ["no_bench", "no_corner", "no_static", "no_ramp", "text_figure",
                                    "endless_figure", "garbled"])
def test_power_sequencing_missing_or_garbled_result_fails(tmp_path, sheet, damage):
    folder = results(tmp_path / "bench", sheet)
    place = folder / sheet.cell / sheet.sequencing.bench
    target = place / f"{SLOW}.json"
    ramp = sheet.sequencing.rows[1][0]
    if damage == "no_bench":
        shutil.rmtree(place)
    elif damage == "no_corner":
        target.unlink()
    elif damage == "no_static":
        edit(target, lambda one: one["figures"].pop("static_na"))
    elif damage == "no_ramp":
        edit(target, lambda one: one["figures"].pop(ramp))
    elif damage == "text_figure":
        edit(target, lambda one: one["figures"].update({ramp: "not settled"}))
    elif damage == "endless_figure":
        edit(target, lambda one: one["figures"].update(static_na=float("inf")))
    else:
        target.write_text('{"point": "slow_1p08V_3p00V_125C", ')
    with pytest.raises(DatasheetError):
        datasheet.write(sheet, Recorded(folder), libs(tmp_path, sheet), "a test run", datasheet.limits())


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_power_sequencing_without_a_row_fails(tmp_path, sheet):
    spec = datasheet.limits()
    del spec[(f"{sheet.sequencing.bench}.static_na", "every")]
    with pytest.raises(DatasheetError, match="no specification row"):
        sheet_text(tmp_path, sheet, spec)


@pytest.mark.parametrize("sheet", [UP, DOWN], ids=lambda sheet: sheet.cell)
def test_power_sequencing_limits_unequal_between_corners_fail(tmp_path, sheet):
    spec = datasheet.limits()
    spec[(f"{sheet.sequencing.bench}.static_na", SLOW)] = (None, 400)
    with pytest.raises(DatasheetError, match="at the corners"):
        sheet_text(tmp_path, sheet, spec)


# ----------------------------------------------------------------------------
# idulc_universal_1
# ----------------------------------------------------------------------------

UNIVERSAL = datasheet.SHEETS["idulc_universal_1"]
WORST     = ("slow_1p08V_3p00V_125C_vddh3p0_tempm40", "slow_1p08V_3p00V_125C_vddh3p6_tempm40",
             "slow_1p08V_3p00V_125C_vddh3p6_temp125")
HOT       = "   * - ss, 1.08 V, 3.6 V, 125 C\n"


def universal_inputs(tmp_path):
    """The bench folder and Liberty files of the made-up universal results."""
    folder = tmp_path / "bench"
    for one in json.loads((CASES / "universal_results.json").read_text()):
        place = folder / one["cell"] / one["bench"]
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{one['point']}.json").write_text(json.dumps(one))
    paths = []
    for corner in cells.corners():
        path = tmp_path / f"idulc_{corner.name}.lib"
        shutil.copy(CASES / "universal_cap.lib", path)
        paths.append(str(path))
    return folder, paths


def universal_text(tmp_path, spec=None):
    folder, paths = universal_inputs(tmp_path)
    return datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", spec or datasheet.limits())


def row(*cells_of_row):
    """A list-table row of CELLS_OF_ROW."""
    return f"   * - {cells_of_row[0]}\n" + "".join(f"     - {one}\n" for one in cells_of_row[1:])


def test_universal_sheet_has_its_sections(tmp_path):
    text = universal_text(tmp_path)
    assert text.startswith("..\n   ----") and "\n=================\nidulc_universal_1\n=================\n" in text
    assert re.findall(r"^\d+ (.+)\n-+\n", text, re.M) == [
        "Function", "Conditions", "Delay", "Power", "Output Swing", "Modes", "Mode Changes",
        "Lowest Stable VDDL", "The Reference Paper", "Power Sequencing"]
    lines = text.split("\n")
    assert all(len(lines[index + 1]) == len(line) for index, line in enumerate(lines[:-1])
               if re.fullmatch(r"\d+ .+", line) and re.fullmatch(r"-+", lines[index + 1]))
    assert "sg13g2" not in text and "kit's cell" not in text


def test_universal_select_and_pin_tables(tmp_path):
    text = section(universal_text(tmp_path), "Function")
    assert row("0", "0", "block", "released", "0") + row("0", "1", "down", "released", "AH on VDDL") + \
        row("1", "0", "up", "AL on VDDH", "0") + row("1", "1", "block", "released", "0") in text
    assert row("AH", "input", "pad", "VDDH", "5.4", "5.4", "5.4") in text
    assert row("S1", "input", "core", "VDDL", "3.1", "3.1", "3.1") in text
    assert row("YH", "output", "pad", "VDDH", "6.6", "6.6", "6.6") in text
    assert row("YL", "output", "core", "VDDL", "none", "none", "none") in text
    assert "and of YH with its driver off" in text


def test_universal_capacitance_of_each_corner_in_its_column(tmp_path):
    folder, paths = universal_inputs(tmp_path)
    slow = next(path for path in paths if SLOW in path)
    Path(slow).write_text(Path(slow).read_text().replace("0.00664", "0.00712"))
    text = datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", datasheet.limits())
    assert row("YH", "output", "pad", "VDDH", "6.6", "7.1", "6.6") in text


def test_universal_delays_stand_in_their_cells(tmp_path):
    text = section(universal_text(tmp_path), "Delay")
    assert row(TYPICAL, "512", "547", "at most 740") in text
    assert row(SLOW, "1031", "1113", "at most 1490") in text
    assert row("ss, 1.08 V, 3 V, -40 C", "903", "951", "at most 1800") in text
    assert HOT + "     - 1347\n     - 1298\n     - at most 1800\n" in text
    assert row("fast_1p32V_3p60V_m40C", "151", "166", "at most 260") in text
    assert "The slowest edge of YH is the rise at ss, 1.08 V, 3.6 V, 125 C" in text
    assert "Delays run from 50 % of VDDL on AL to 50 % of VDDH on YH in up mode, and from 50 % of VDDH " \
           "on AH to 50 % of VDDL on YL in down mode." in universal_text(tmp_path / "again")


@pytest.mark.parametrize("point, edge, value, label", [
    ("slow_1p08V_3p00V_125C_vddh3p0_tempm40", "fall", 1400.0, "the fall at ss, 1.08 V, 3 V, -40 C"),
    ("fast_1p32V_3p60V_m40C",                 "rise", 1500.0, "the rise at fast_1p32V_3p60V_m40C"),
    ("slow_1p08V_3p00V_125C_vddh3p6_temp125", "fall", 1347.5, "the fall at ss, 1.08 V, 3.6 V, 125 C"),
])
def test_universal_names_the_slowest_edge_in_either_order(tmp_path, point, edge, value, label):
    folder, paths = universal_inputs(tmp_path)
    edit(folder / UNIVERSAL.cell / UNIVERSAL.transient / f"{point}.json",
         lambda one: one["figures"].update({f"yh_{edge}_ps": value}))
    text = datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", datasheet.limits())
    assert f"The slowest edge of YH is {label}, the worst supply case of the table." in text


def test_universal_worst_points_are_those_of_the_rows(tmp_path):
    text = universal_text(tmp_path)
    assert "at VDDH 3.00 V and -40 C, and at VDDH 3.60 V and -40 C and 125 C." in text
    assert "The slow corner itself stands for VDDH 3.00 V and 125 C." in text
    assert "ss, 1.08 V, 3 V, 125 C" not in text
    assert len(re.findall(r"^   \* - ss, ", text, re.M)) == 3 + 3 + 3


def test_universal_limit_of_each_worst_point(tmp_path):
    spec = datasheet.limits()
    cold = (SLOW, 3.0, -40.0)
    assert spec[("universal_1_transient.yh_rise_ps", cold)] == (None, 1800)
    assert spec[("universal_1_transient.yh_fall_ps", (SLOW, 3.6, 125.0))] == (None, 1800)
    assert (("universal_1_transient.yh_rise_ps", (SLOW, 3.0, 125.0))) not in spec
    spec[("universal_1_transient.yh_rise_ps", cold)] = spec[("universal_1_transient.yh_fall_ps", cold)] = (None, 1700)
    text = section(universal_text(tmp_path, spec), "Delay")
    assert row("ss, 1.08 V, 3 V, -40 C", "903", "951", "at most 1700") in text
    assert HOT + "     - 1347\n     - 1298\n     - at most 1800\n" in text


def test_universal_ignores_a_worst_point_that_no_row_names(tmp_path):
    folder, paths = universal_inputs(tmp_path)
    place = folder / UNIVERSAL.cell / UNIVERSAL.transient
    stale = json.loads((place / f"{WORST[2]}.json").read_text()) | {"point": f"{SLOW}_vddh3p0_temp125", "vddh": 3.0}
    (place / f"{SLOW}_vddh3p0_temp125.json").write_text(json.dumps(stale))
    text = datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", datasheet.limits())
    assert "ss, 1.08 V, 3 V, 125 C" not in text


def test_universal_power_swing_and_lowest_stand_in_their_cells(tmp_path):
    text = universal_text(tmp_path)
    power = section(text, "Power")
    assert row(SLOW, "41.7", "84.9", "127.3", "44.4", "10.8", "at most 98") in power
    assert "The wave drives AL in up mode and AH in down mode." in power
    swing = section(text, "Output Swing")
    assert "The specification requires each low level at most 5 % and each high level at least 95 %." in swing
    assert HOT + "     - 0.04\n     - 99.93\n" in swing
    assert "Levels of YL at 1 pF (% of VDDL)" in swing and row("fast_1p32V_3p60V_m40C", "0.00", "100.00") in swing
    lowest = section(text, "Lowest Stable VDDL")
    assert row("ss, 1.08 V, 3.6 V, -40 C", "0.93") in lowest and HOT + "     - 0.90\n" in lowest
    assert "The specification requires at most 1 V at every point." in lowest


def test_universal_modes_and_sequencing_stand_in_their_cells(tmp_path):
    text = universal_text(tmp_path)
    assert row("YH in down mode, pulled to VDDH (% of VDDH)", "99.98", "99.87", "99.99", "at least 95") in \
        section(text, "Modes")
    changes = section(text, "Mode Changes")
    assert row("Peak current of AH at its switch-off (uA)", "87.3", "121.5", "64.7") in changes
    assert row("Charge through AL at its switch-off (fC)", "1.37", "2.84", "0.96") in changes
    assert row("Charge through AH at its switch-off (fC)", "3.12", "5.47", "2.28", "at most 35") in changes
    assert row("Excursion of YH (% of VDDH)", "8.41", "8.92", "7.73", "at most 10") in changes
    sequencing = section(text, "Power Sequencing")
    assert row("Current of all supplies, both up (nA)", "3.86", "61.40", "1.92", "at most 100") in sequencing
    assert row("YL from the nearer rail after VDDH falls in down mode (% of VDDL)",
               "0.02", "0.08", "0.01", "at most 5") in sequencing
    assert "overdrive" not in text


def test_universal_paper_stands_where_the_kit_would(tmp_path):
    text = section(universal_text(tmp_path), "The Reference Paper")
    assert row("Up-conversion delay at 45 fF (ps)", "80.35", "512 and 547") in text
    assert row("Down-conversion delay at 45 fF (ps)", "80.43", "233 and 251") in text
    assert row("Average power at 10 fF (uW)", "17.23", "48.3") + row("Average power at 45 fF (uW)", "19.89", "96.4") + \
        row("Average power at 90 fF (uW)", "23.27", "145.1") + row("Lowest stable up-conversion input (V)", "0.65", "0.84") \
        in text
    assert "no pass marks" in text


@pytest.mark.parametrize("damage", ["no_worst_point", "no_mode_change", "no_lowest_corner", "no_yl_delay",
                                    "text_figure", "endless_figure", "garbled", "text_vddh", "two_at_one_point"])
def test_universal_missing_or_garbled_result_fails(tmp_path, damage):
    folder, paths = universal_inputs(tmp_path)
    transient = folder / UNIVERSAL.cell / UNIVERSAL.transient
    if damage == "no_worst_point":
        (transient / f"{WORST[0]}.json").unlink()
    elif damage == "no_mode_change":
        shutil.rmtree(folder / UNIVERSAL.cell / UNIVERSAL.mode_change.bench)
    elif damage == "no_lowest_corner":
        (folder / UNIVERSAL.cell / UNIVERSAL.lowest.bench / f"{TYPICAL}.json").unlink()
    elif damage == "no_yl_delay":
        edit(transient / f"{SLOW}.json", lambda one: one["figures"].pop("yl_fall_ps"))
    elif damage == "text_figure":
        edit(transient / f"{WORST[1]}.json", lambda one: one["figures"].update(yh_rise_ps="fast"))
    elif damage == "endless_figure":
        edit(folder / UNIVERSAL.cell / UNIVERSAL.modes.bench / f"{SLOW}.json",
             lambda one: one["figures"].update(up_yl_pct=float("nan")))
    elif damage == "garbled":
        (folder / UNIVERSAL.cell / UNIVERSAL.sequencing.bench / f"{TYPICAL}.json").write_text('{"point": ')
    elif damage == "text_vddh":
        edit(transient / f"{WORST[2]}.json", lambda one: one.update(vddh="high"))
    else:
        shutil.copy(transient / f"{WORST[2]}.json", transient / f"{SLOW}_vddh3p6_temp125_again.json")
        edit(transient / f"{SLOW}_vddh3p6_temp125_again.json", lambda one: one.update(point=f"{SLOW}_again"))
    with pytest.raises(DatasheetError):
        datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", datasheet.limits())


@pytest.mark.parametrize("old, new", [
    ("related_power_pin : VDDH ;\n      related_ground_pin : VSS ;\n      capacitance : 0.00538",
     "related_power_pin : VDDL ;\n      related_ground_pin : VSS ;\n      capacitance : 0.00538"),
    ("capacitance : 0.00664 ;", ""),
    ("capacitance : 0.00307 ;", "capacitance : small ;"),
    ("pin (YL) {", "pin (YLB) {"),
    ("capacitive_load_unit (1, pf) ;", ""),
])
def test_universal_liberty_unlike_the_cell_table_fails(tmp_path, old, new):
    folder, paths = universal_inputs(tmp_path)
    fast = next(path for path in paths if "fast" in path)
    assert old in Path(fast).read_text()
    Path(fast).write_text(Path(fast).read_text().replace(old, new))
    with pytest.raises(DatasheetError):
        datasheet.write(UNIVERSAL, Recorded(folder), paths, "a test run", datasheet.limits())


@pytest.mark.parametrize("row_name", ["universal_1_transient.yh_rise_ps", "universal_1_modes.up_yl_pct",
                                      "universal_1_lowest_vddl.vddl_v"])
def test_universal_without_a_row_fails(tmp_path, row_name):
    spec = {key: value for key, value in datasheet.limits().items() if key[0] != row_name}
    with pytest.raises(DatasheetError, match="no (specification|worst) row|limits the yh_rise none"):
        universal_text(tmp_path, spec)


def test_select_code_follows_the_cell_table():
    cell = cells.cell("idulc_universal_1")
    swapped = dataclasses.replace(cell, three_state={"YH": "!(S1 & S0)"}, function={"YH": "AL", "YL": "(AH & !S0 & S1)"})
    assert [(levels, mode) for levels, mode, _ in datasheet.select_rows(swapped)] == [
        ({"S1": 0, "S0": 0}, "block"), ({"S1": 0, "S0": 1}, "block"), ({"S1": 1, "S0": 0}, "down"),
        ({"S1": 1, "S0": 1}, "up")]
    for function in ("(AH ^ AL) & S0 & !S1", "AL & S0 & !S1"):
        with pytest.raises(DatasheetError, match="follows no single input of the other domain"):
            datasheet.select_rows(dataclasses.replace(cell, function={"YH": "AL", "YL": function}))
    with pytest.raises(DatasheetError, match="converts"):
        datasheet.select_rows(dataclasses.replace(cell, function={"YH": "AL", "YL": "AH & S1 & !S0"}))


# ----------------------------------------------------------------------------
# Comparison with the committed pages
# ----------------------------------------------------------------------------

def pages(tmp_path):
    """Two copies of the committed datasheets, as committed and as generated."""
    committed, generated = tmp_path / "committed", tmp_path / "generated"
    for folder in (committed, generated):
        shutil.copytree(ROOT / "doc" / "datasheets", folder)
    return committed, generated


def test_equal_pages_compare_clean(tmp_path):
    assert datasheet.compare(*pages(tmp_path)) == []


def test_a_stale_figure_fails_the_comparison(tmp_path, capsys):
    committed, generated = pages(tmp_path)
    page = committed / "idulc_universal_1.rst"
    text = page.read_text()
    figure = re.search(r"(?m)^     - (\d+\.\d\d)$", text)
    stale = f"{float(figure[1]) + 0.01:.2f}"
    page.write_text(text[:figure.start(1)] + stale + text[figure.end(1):])
    found = datasheet.compare(committed, generated)
    assert len(found) == 1 and found[0].startswith("idulc_universal_1.rst, line ") and stale in found[0]
    assert datasheet.main(["--compare", str(committed), str(generated)]) == 1
    assert "1 lines differ" in capsys.readouterr().out


def test_a_page_missing_on_either_side_fails(tmp_path):
    committed, generated = pages(tmp_path)
    (committed / "idulc_leveldown_1.rst").unlink()
    (generated / "idulc_levelup_1.rst").unlink()
    assert datasheet.compare(committed, generated) == ["idulc_leveldown_1.rst: no such committed datasheet",
                                                       "idulc_levelup_1.rst: committed, but no longer generated"]


def test_nothing_generated_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no datasheet in"):
        datasheet.compare(ROOT / "doc" / "datasheets", tmp_path)


# ----------------------------------------------------------------------------
# Real drivers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sheet, output", [(UP, "Y"), (DOWN, None)], ids=["levelup", "leveldown"])
def test_real_driver_sentence_only_on_up_converting_cells(tmp_path, sheet, output):
    text = section(sheet_text(tmp_path, sheet), "Conditions")
    assert ("Behind a real cell" in text) == (output is not None)
    if output:
        assert datasheet.REAL_EDGE.format(output=output) in text


def test_real_driver_sentence_names_the_up_output(tmp_path):
    text = section(universal_text(tmp_path), "Conditions")
    assert datasheet.REAL_EDGE.format(output="YH") in text
    assert text.count("Behind a real cell") == 1
