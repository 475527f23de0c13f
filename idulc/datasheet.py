# ----------------------------------------------------------------------------
# datasheet.py  Cell datasheets from bench results and Liberty
# ----------------------------------------------------------------------------
"""Writes the one-page datasheet of each characterised cell (architecture,
section 5.4) into doc/datasheets/CELL.rst.

The figures of the idulc cells come from the run of `signoff run
signoff/central.toml`, those of the kit's cells from the kit report that
`make kit` writes, and the pin capacitances from the Liberty files. The kit's cell and the reference paper stand beside
each figure but those of power sequencing, and are never pass marks. The
kit has no universal converter, so the paper alone stands beside
idulc_universal_1. The limits printed beside, and the worst points of the
up-converting cells, are read from the locked specification.
"""

import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from idulc import bench as benches
from idulc import cells, liberty, results
from idulc.liberty import LibertyError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"


class DatasheetError(Exception):
    """A bench result or Liberty file that the datasheet needs is missing or unreadable."""


# ----------------------------------------------------------------------------
# Cells with a datasheet
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Lowest:
    bench: str              # bench of the lowest working level
    figure: str             # its figure, in V
    title: str              # section title
    caption: str            # table caption
    sentence: str           # what the figure is, ending in the table's introduction


@dataclass(frozen=True)
class PaperRow:
    label: str              # the figure, with its unit
    paper: str              # key of PAPER
    bench: str              # transient or lowest
    figures: tuple          # this cell's figures at typical, joined by "and"


@dataclass(frozen=True)
class Sequencing:
    bench: str              # bench of the settled states with a supply off
    design: str             # how the cell holds Y, normal operation first
    rows: tuple             # (figure, label with its unit) of each table row
    beyond: str             # what the cell does beyond the architecture, or ""


@dataclass(frozen=True)
class Sheet:
    cell: str
    kit: str                # the kit's cell on the same benches, as its results are filed
    kit_label: str          # the kit's cell in table headings
    kit_called: str         # the kit's cell in running text
    kit_run: str            # how the kit's cell was run, in whole sentences
    transient: str          # bench of swing, delay and power
    loads: tuple            # (load, figure suffix) of each delay table
    worst: bool             # whether the slow corner's worst points were run
    lowest: Lowest          # the section on the lowest working level
    summary: str            # the function, in one sentence
    paper: tuple            # the paper's figures for this kind of cell
    sequencing: Sequencing  # the section on power sequencing

    @property
    def supplies(self):
        """The supplies of A's swing and Y's swing, from the cell table."""
        cell = cells.cell(self.cell)
        return cell.pin("A").domain, cell.pin("Y").domain


@dataclass(frozen=True)
class Corners:
    bench: str              # bench of figures read at the named corners alone
    title: str              # section title
    caption: str            # table caption
    text: tuple             # paragraphs before the table, the last ending in its introduction
    rows: tuple             # (figure, label with its unit) of each table row
    limited: bool           # whether the locked limit of each row stands beside it


@dataclass(frozen=True)
class Universal:
    cell: str
    summary: str            # the function, in whole sentences
    transient: str          # bench of swing, delay and power in up and down mode
    edges: str              # how the inputs are driven, in whole sentences
    lowest: Lowest          # the section on the lowest working VDDL
    paper: tuple            # the paper's figures beside this cell's
    modes: Corners          # outputs in each mode
    mode_change: Corners    # input current at each switch-off
    sequencing: Corners     # settled states with a supply off


SHEETS = {
    "idulc_levelup_1": Sheet(
        cell       = "idulc_levelup_1",
        kit        = "sg13g2_LevelUp",
        kit_label  = "sg13g2_LevelUp",
        kit_called = "the kit's cell",
        kit_run    = ("The figures of the kit's sg13g2_LevelUp come from the same bench decks run on the kit's "
                      "schematic netlist by ``make kit``, into the report of the kit's cells, because the kit "
                      "ships no extracted netlist of it. That netlist has no wiring capacitance, which favours "
                      "the kit's cell."),
        transient  = "levelup_1_transient",
        loads      = (("45 fF", ""), ("200 fF", "_200f")),
        worst      = True,
        lowest     = Lowest(
            bench    = "levelup_1_lowest_vddl",
            figure   = "vddl_v",
            title    = "Lowest Stable VDDL",
            caption  = "Lowest stable VDDL (V)",
            sentence = ("The lowest VDDL at which Y still reaches 95 % of VDDH and falls to 5 % within half a "
                        "period at 100 MHz, with 45 fF, at that VDDL and every VDDL above it, is given in the "
                        "table below, in V."),
        ),
        summary    = ("idulc_levelup_1 is the cross-coupled level-up of the reference paper, section 4.1. "
                      "It converts the core-side input A, which swings between VSS and VDDL, to the "
                      "pad-side output Y, which swings between VSS and VDDH, with Y equal to A."),
        paper      = (PaperRow("Up-conversion delay at 45 fF (ps)",     "up_delay_ps",  "transient", ("rise_ps", "fall_ps")),
                      PaperRow("Average power at 10 fF (uW)",           "power_10f_uw", "transient", ("power_10f_uw",)),
                      PaperRow("Average power at 45 fF (uW)",           "power_uw",     "transient", ("power_uw",)),
                      PaperRow("Average power at 90 fF (uW)",           "power_90f_uw", "transient", ("power_90f_uw",)),
                      PaperRow("Lowest stable up-conversion input (V)", "up_input_v",   "lowest",    ("vddl_v",))),
        sequencing = Sequencing(
            bench  = "levelup_1_power_up",
            design = ("In normal operation an hv NMOS gated by VDDL holds the node OFF of the VDDL sense at "
                      "VSS, against a PMOS mirror that a chain of five diode-connected hv PMOS biases to about "
                      "a nanoampere. With VDDL at 0 V the mirror pulls OFF up, and OFF pulls XB to VSS through "
                      "the NMOS force and AB through the NMOS clear, so that X goes to VDDH and Y to 0 V. The "
                      "mirror carries least with slow models at low temperature, so there OFF rises slowly, and "
                      "Y stays high for a long time after VDDL falls from a high input."),
            rows   = (("static_na",                   "Current of all supplies, both up (nA)"),
                      ("vddh_ramp_y_pct",             "Y after VDDH ramps up, VDDL at 0 V (% of VDDH)"),
                      ("vddl_ramp_down_off_rail_pct", "Y from the nearer rail after VDDL falls (% of VDDH)"),
                      ("vddl_off_vddh_na",            "VDDH current, VDDL at 0 V (nA)")),
            beyond = "",
        ),
    ),
    "idulc_leveldown_1": Sheet(
        cell       = "idulc_leveldown_1",
        kit        = "sg13g2_LevelDown",
        kit_label  = "sg13g2_LevelDown core",
        kit_called = "the sg13g2_LevelDown core",
        kit_run    = ("The figures of the sg13g2_LevelDown core come from the same bench decks run by ``make kit`` "
                      "on the kit's sg13g2_LevelDown without its secondary protection (its series resistor and "
                      "diodes), into the report of the kit's cells. The "
                      "benches take that core from the kit's schematic netlist at run time, because the kit ships "
                      "no extracted netlist of it. That netlist has no wiring capacitance, which favours the "
                      "sg13g2_LevelDown core. The delay limits of the specification are the slower edge of "
                      "the same core."),
        transient  = "leveldown_1_transient",
        loads      = (("45 fF", ""),),
        worst      = False,
        lowest     = Lowest(
            bench    = "leveldown_1_lowest_input",
            figure   = "input_v",
            title    = "Lowest Input Level",
            caption  = "Lowest high level of A (V)",
            sentence = ("A swings from 0 V to a high level below VDDH while both supplies hold the corner's "
                        "values. The lowest high level at which Y still reaches 95 % of VDDL and falls to 5 % "
                        "within half a period at 100 MHz, with 45 fF, at that level and every level above it, is "
                        "given in the table below, in V."),
        ),
        summary    = ("idulc_leveldown_1 is the differential-input level-down of the reference paper, section "
                      "4.1. It converts the pad-side input A, which swings between VSS and VDDH, to the "
                      "core-side output Y, which swings between VSS and VDDL, with Y equal to A."),
        paper      = (PaperRow("Down-conversion delay (ps)",              "down_delay_ps", "transient", ("rise_ps", "fall_ps")),
                      PaperRow("Average power at 10 fF (uW)",             "power_10f_uw",  "transient", ("power_10f_uw",)),
                      PaperRow("Average power at 45 fF (uW)",             "power_uw",      "transient", ("power_uw",)),
                      PaperRow("Average power at 90 fF (uW)",             "power_90f_uw",  "transient", ("power_90f_uw",)),
                      PaperRow("Lowest stable down-conversion input (V)", "down_input_v",  "lowest",    ("input_v",))),
        sequencing = Sequencing(
            bench  = "leveldown_1_power_up",
            design = ("In normal operation the sense PMOS, an hv PMOS from VDDL to X gated by VDDH, is off, "
                      "and an inverter of VDDH on VDDL holds its output OFF at 0 V. With VDDH at 0 V the sense "
                      "PMOS holds X at VDDL, and OFF rises to VDDL and pulls AB and XB to VSS, so that Y is "
                      "0 V whenever VDDH is off."),
            rows   = (("static_na",                   "Current of all supplies, both up (nA)"),
                      ("vddl_ramp_y_pct",             "Y after VDDL ramps up, VDDH at 0 V (% of VDDL)"),
                      ("vddh_ramp_down_off_rail_pct", "Y from the nearer rail after VDDH falls (% of VDDL)"),
                      ("vddh_off_vddl_na",            "VDDL current, VDDH at 0 V (nA)")),
            beyond = ("When VDDH falls with VDDL up, Y goes to 0 V from either input state. This goes beyond "
                      "the architecture, section 4.2, which lets Y keep its last value."),
        ),
    ),
    "idulc_universal_1": Universal(
        cell        = "idulc_universal_1",
        summary     = ("idulc_universal_1 is the area-optimal universal converter of the reference paper, section "
                       "4.2, with a transmission-gate switch ahead of each converter and one output for each "
                       "direction. In up mode it converts the core-side input AL to the pad-side output YH, and in "
                       "down mode the pad-side input AH to the core-side output YL. YH is a three-state output, "
                       "driven in up mode alone, so that the pad can be driven from outside in the other modes."),
        transient   = "universal_1_transient",
        edges       = "Each edge of AL and AH is a straight ramp whose 20 % to 80 % time is 0.15 ns.",
        lowest      = Lowest(
            bench    = "universal_1_lowest_vddl",
            figure   = "vddl_v",
            title    = "Lowest Stable VDDL",
            caption  = "Lowest stable VDDL (V)",
            sentence = ("The lowest VDDL at which YH in up mode still reaches 95 % of VDDH and falls to 5 % "
                        "within half a period at 100 MHz, with 45 fF, at that VDDL and every VDDL above it, is "
                        "given in the table below, in V."),
        ),
        paper       = (PaperRow("Up-conversion delay at 45 fF (ps)",     "up_delay_ps",   "transient", ("yh_rise_ps", "yh_fall_ps")),
                       PaperRow("Down-conversion delay at 45 fF (ps)",   "down_delay_ps", "transient", ("yl_rise_ps", "yl_fall_ps")),
                       PaperRow("Average power at 10 fF (uW)",           "power_10f_uw",  "transient", ("up_power_10f_uw",)),
                       PaperRow("Average power at 45 fF (uW)",           "power_uw",      "transient", ("up_power_uw",)),
                       PaperRow("Average power at 90 fF (uW)",           "power_90f_uw",  "transient", ("up_power_90f_uw",)),
                       PaperRow("Lowest stable up-conversion input (V)", "up_input_v",    "lowest",    ("vddl_v",))),
        modes       = Corners(
            bench   = "universal_1_modes",
            title   = "Modes",
            caption = "Outputs in each mode",
            text    = ("The bench universal_1_modes holds both supplies up and reads YH and YL at the end of a "
                       "5 us transient in every select code, with AL and AH at each level. In block and down "
                       "modes, where the cell releases YH, YH is pulled through 100 kOhm to VSS and to VDDH in "
                       "turn. Each level of YH pulled to VDDH and of YL with AH high is the lowest over its "
                       "cases, and every other figure the highest. The figures at each corner are given in the "
                       "table below, with the limit of the specification beside each.",),
            rows    = (("block_yh_pulled_low_pct",  "YH in block mode, pulled to VSS (% of VDDH)"),
                       ("block_yh_pulled_high_pct", "YH in block mode, pulled to VDDH (% of VDDH)"),
                       ("block_yl_pct",             "YL in block mode (% of VDDL)"),
                       ("down_yh_pulled_low_pct",   "YH in down mode, pulled to VSS (% of VDDH)"),
                       ("down_yh_pulled_high_pct",  "YH in down mode, pulled to VDDH (% of VDDH)"),
                       ("down_yl_low_pct",          "YL in down mode, AH low (% of VDDL)"),
                       ("down_yl_high_pct",         "YL in down mode, AH high (% of VDDL)"),
                       ("up_yl_pct",                "YL in up mode (% of VDDL)")),
            limited = True,
        ),
        mode_change = Corners(
            bench   = "universal_1_mode_change",
            title   = "Mode Changes",
            caption = "Mode changes",
            text    = ("The input of a converter whose switch is off is held low by an NMOS driven from that "
                       "switch's own control, so that the switch opens as the hold closes (idulc Review Table, "
                       "section 2, finding M2). On a slow select edge the up switch and its hold conduct "
                       "together for a short time, and AL then sources current through the switch into the "
                       "hold.",
                       "The bench universal_1_mode_change steps the selects through every change between the "
                       "four select codes with AL and AH held at each level and 45 fF on each output, with YH "
                       "pulled through 100 kOhm to each rail in turn while released. Each select edge is a "
                       "straight ramp of 0.25 ns from 0 % to 100 %. The bench measures the charge and the peak "
                       "current that flow through AL and AH when the switch of each opens, and the largest "
                       "excursion of YH and YL beyond the band between their settled levels before and after "
                       "each change. A slower select edge gives a larger switch-off charge and a larger excursion "
                       "of YH (idulc Library Description, section 5.4). The figures at each corner are given in "
                       "the table below. The limits of the switch-off figures are those of the idulc Library "
                       "Description, section 5.4, and those of the excursions the specification's."),
            rows    = (("al_switch_off_fc",      "Charge through AL at its switch-off (fC)"),
                       ("ah_switch_off_fc",      "Charge through AH at its switch-off (fC)"),
                       ("al_switch_off_peak_ua", "Peak current of AL at its switch-off (uA)"),
                       ("ah_switch_off_peak_ua", "Peak current of AH at its switch-off (uA)"),
                       ("yh_glitch_pct",         "Excursion of YH (% of VDDH)"),
                       ("yl_glitch_pct",         "Excursion of YL (% of VDDL)")),
            limited = True,
        ),
        sequencing  = Corners(
            bench   = "universal_1_power_up",
            title   = "Power Sequencing",
            caption = "Settled states",
            text    = ("In normal operation the VDDL sense holds its node VDDL_OFF at VSS, and an inverter of "
                       "VDDH on VDDL holds VDDH_OFF at VSS. With VDDL at 0 V the sense's mirror pulls VDDL_OFF up "
                       "to VDDH, and three NMOS force both pad-side enables off and set the up converter's "
                       "latch, so that YH is released whatever the enables held before. The mirror carries a "
                       "nanoampere or less, least with slow models at low temperature, so there VDDL_OFF rises "
                       "slowly, and YH stays driven for a long time after VDDL falls in up mode. With VDDH at 0 V, "
                       "VDDH_OFF rises to VDDL and takes every pad-side node to VSS, and an hv PMOS gated by VDDH "
                       "holds the level-down's node at VDDL, so that YL goes to 0 V. YL comes from a NOR on VDDL "
                       "gated by the core-side down enable, so that it is 0 V in block and up modes whatever the "
                       "level-down holds. When VDDH falls in down mode, YL therefore goes to 0 V from either "
                       "level of AH. This goes beyond the architecture, section 4.3, which lets YL keep its last "
                       "value.",
                       "The bench universal_1_power_up ramps VDDH up with VDDL and every input at 0 V, ramps "
                       "VDDL down from up, block and down modes, ramps VDDL up with VDDH at 0 V, ramps VDDH down "
                       "from block, up and down modes, and ramps VDDL up after VDDH in every select code, each "
                       "ramp in 1 us and in 1 ms. In the ramps down from up mode YH is pulled away from the level "
                       "at which AL drives it, so that a YH that is not released shows. Each figure is read in "
                       "the settled state, in which no node has moved by more than 1 mV over the last "
                       "millisecond of the transient and a DC operating point seeded from that state agrees. The "
                       "level of YH pulled to VDDH is the lowest over its cases, and every other figure the "
                       "highest. The figures at each corner are given in the table below, with the limit of the "
                       "specification beside each."),
            rows    = (("static_na",                      "Current of all supplies, both up (nA)"),
                       ("vddl_off_yh_pulled_low_pct",     "YH pulled to VSS, VDDL at 0 V (% of VDDH)"),
                       ("vddl_off_yh_pulled_high_pct",    "YH pulled to VDDH, VDDL at 0 V (% of VDDH)"),
                       ("vddl_off_vddh_na",               "VDDH current, VDDL at 0 V (nA)"),
                       ("vddh_off_yl_pct",                "YL in block and up modes, VDDH at 0 V (% of VDDL)"),
                       ("vddh_ramp_down_yl_off_rail_pct", "YL from the nearer rail after VDDH falls in down mode (% of VDDL)"),
                       ("vddh_off_vddl_na",               "VDDL current, VDDH at 0 V (nA)")),
            limited = True,
        ),
    ),
}

# The reference paper's universal converter, 90 nm. The delays are of section
# 4.3, the power of Table 2 and the lowest inputs of section 4.4. The paper
# gives one power for the whole converter, which holds both directions.
PAPER = {
    "up_delay_ps":   80.35,
    "down_delay_ps": 80.43,
    "power_10f_uw":  17.23,
    "power_uw":      19.89,
    "power_90f_uw":  23.27,
    "up_input_v":    0.65,
    "down_input_v":  0.60,
}

# What a real driver does to the rising output of an up-converting cell.
REAL_EDGE = ("Behind a real cell, {output} rises later than this page and the Liberty give at the same slew, "
             "because the ratioed hv pull-down needs nearly all of VDDL on its gate, which a real edge reaches "
             "late and the Miller charge of the wide pull-down slows further, so a path through the cell needs "
             "that margin.")

# Digits of a printed figure, by the unit its name ends in.
DIGITS = {"ps": 0, "uw": 1, "pct": 2, "v": 2, "na": 2, "fc": 2, "ua": 1}

# Domain of each supply, as the pin table names it.
DOMAINS = {"VDDL": "core", "VDDH": "pad"}
GROUND  = "VSS"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    """The figures of the datasheets: the idulc cells' from signoff's run, the kit's from its report."""
    run: Path               # signoff's run folder, build/signoff/central
    report: Path            # the committed report of the kit's cells

    def results(self, cell, bench):
        if cell in cells.CELLS:
            try:
                return {point: one for point, one in results.results(bench, self.run).items() if one["cell"] == cell}
            except results.ResultsError as error:
                raise DatasheetError(str(error)) from None
        return kit_results(self.report, cell, bench)


def kit_results(report, cell, bench):
    """{point name: result} of the kit's CELL on BENCH, from the kit report."""
    try:
        figures = benches.read_report(report)
        points = {point.name: point for point in benches.points()}
    except (benches.BenchError, cells.CellError) as error:
        raise DatasheetError(str(error)) from None
    found = {}
    for (one_cell, one_bench, name, figure_name), value in figures.items():
        if (one_cell, one_bench) != (cell, bench):
            continue
        if name not in points:
            raise DatasheetError(f"{report}: {cell} on {bench} at {name}, which is no point of the benches")
        point = points[name]
        record = found.setdefault(name, {"cell": cell, "bench": bench, "point": name, "corner": point.corner.name,
                                         "process": point.corner.process, "vddl": point.vddl, "vddh": point.vddh,
                                         "temp": point.temp, "figures": {}})
        record["figures"][figure_name] = value
    return found


def read_results(source, cell, bench):
    """{point name: result} of CELL on BENCH from SOURCE, which has a results(cell, bench)."""
    found = source.results(cell, bench)
    if not found:
        raise DatasheetError(f"no results of {cell} on {bench}")
    for point, result in found.items():
        missing = [key for key in ("vddl", "vddh", "temp", "process", "figures") if key not in result]
        if missing:
            raise DatasheetError(f"the result of {cell} on {bench} at {point} has no {', '.join(missing)}")
    return found


def named(results, corner):
    if corner.name not in results:
        some = next(iter(results.values()))
        raise DatasheetError(f"no result of {some.get('cell')} on {some.get('bench')} at {corner.name}")
    return results[corner.name]


def figure(result, name):
    where = f"{result.get('cell')} on {result.get('bench')} at {result['point']}"
    try:
        text = result["figures"][name]
    except (KeyError, TypeError):
        raise DatasheetError(f"{where} has no figure {name}") from None
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where} has the figure {name} = {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where} has the figure {name} = {value}")
    return value


def corner_lib(libs, corner):
    lib = next((path for path in libs if corner.name in Path(path).name), None)
    if lib is None:
        raise DatasheetError(f"no Liberty file of {corner.name}")
    return lib


def liberty_pins(lib, cell):
    """({pin name: pin group}, fF per capacitance unit) of CELL in the Liberty file LIB."""
    try:
        library = liberty.read(lib)
        scale, unit = library.get("capacitive_load_unit", [None, None])
        femtofarads = float(scale) * {"pf": 1e3, "ff": 1.0}[unit.lower()]
        group = next(one for one in library.all("cell") if one.name == cell)
    except (LibertyError, KeyError, TypeError, ValueError, AttributeError, StopIteration) as error:
        raise DatasheetError(f"{lib}: no cell {cell} with a capacitance unit ({error!r})") from None
    return {pin.name: pin for pin in group.all("pin")}, femtofarads


def pin_capacitance(pins, femtofarads, lib, cell, pin):
    """The capacitance of PIN among the pin groups PINS of CELL in LIB, in fF."""
    try:
        return float(pins[pin].get("capacitance")) * femtofarads
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{lib}: no capacitance of {cell}/{pin} in fF ({error!r})") from None


def capacitance(lib, cell, pin):
    """Input capacitance of PIN of CELL in the Liberty file LIB, in fF."""
    return pin_capacitance(*liberty_pins(lib, cell), lib, cell, pin)


def at_points(results, corner, spec, bench):
    """(result, place) at each worst point that the rows of BENCH name at CORNER, by VDDH and temperature."""
    places = sorted({place for figure_name, place in spec if isinstance(place, tuple) and place[0] == corner.name
                     and figure_name.startswith(bench + ".")}, key=lambda place: place[1:])
    if not places:
        raise DatasheetError(f"no worst row of {bench} at {corner.name}")
    cell = next(iter(results.values())).get("cell")
    found = []
    for place in places:
        hits = []
        for name, result in results.items():
            try:
                vddh, temp = float(result["vddh"]), float(result["temp"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{cell} on {bench} at {name} has no readable VDDH and temperature") from None
            if name.startswith(corner.name + "_") and math.isclose(vddh, place[1]) and math.isclose(temp, place[2]):
                hits.append(result)
        if len(hits) != 1:
            raise DatasheetError(f"{len(hits)} results of {cell} on {bench} at {corner.name} with VDDH "
                                 f"{place[1]:g} V and {place[2]:g} C, not one")
        found.append((hits[0], place))
    return found


def limits(path=LIMITS):
    """{(figure, place): (min, max)} of the binding rows.

    A place is a corner's name, 'every', or for a row with worst conditions
    both 'worst' and each (corner, VDDH, temperature) that the row names.
    """
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: no specification rows ({error!r})") from None
    found = {}
    for row in rows:
        if row.get("stretch"):
            continue
        places = ["worst", *worst_places(row, path)] if "at" in row else row.get("corners", ["every"])
        for place in places:
            found[(row["figure"], place)] = (row.get("min"), row.get("max"))
    return found


def worst_places(row, path):
    """(corner, VDDH, temperature) of each worst point that ROW names."""
    try:
        corners, at = row["corners"], row["at"]
        vddhs, temps = ([value] if not isinstance(value, list) else value for value in (at["vddh"], at["temp"]))
        return [(corner, float(vddh), float(temp)) for corner in corners for vddh, temp in itertools.product(vddhs, temps)]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: the row {row.get('name')} names no readable worst points ({error!r})") from None


def run_name():
    """The run that made the figures, in words, which CI's comparison keeps true."""
    return ("``make`` from the sources committed with this page, in the spec check of ``signoff run "
            "signoff/central.toml``. CI makes the page again from its own run and fails where a printed figure "
            "differs")


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def table(caption, widths, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return lines + [""]


def limited(widths, header, rows):
    """WIDTHS, HEADER and ROWS without the last column, the limit, where no row has one."""
    if all(row[-1] == "none" for row in rows):
        return widths[:-1], header[:-1], [row[:-1] for row in rows]
    return widths, header, rows


def bound(limit):
    low, high = limit
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def limit_of(table_of_limits, bench, name, place):
    for key in ((f"{bench}.{name}", place), (f"{bench}.{name}", "every")):
        if key in table_of_limits:
            return bound(table_of_limits[key])
    return "none"


def edge_limit(table_of_limits, bench, suffix, place, prefix=""):
    """The limit of each edge. A delay table prints one, so the rise and fall rows must agree."""
    rise, fall = (limit_of(table_of_limits, bench, f"{prefix}{edge}{suffix}_ps", place) for edge in ("rise", "fall"))
    if rise != fall:
        raise DatasheetError(f"{bench} limits the {prefix}rise {rise} and the {prefix}fall {fall} at {place}")
    return rise


def required(table_of_limits, bench, name):
    """The limit of a row that holds at every point."""
    key = (f"{bench}.{name}", "every")
    if key not in table_of_limits:
        raise DatasheetError(f"no specification row of {bench}.{name}")
    return bound(table_of_limits[key])


def own_limit(bench, name):
    """The limit of a figure that the Library Description bounds and no specification row judges, or ""."""
    limit = benches.OWN_LIMITS.get(f"{bench}.{name}")
    return "" if limit is None else f"at most {limit:g}"


def corner_limit(table_of_limits, bench, name, places):
    """The limit of a row at every one of PLACES. A table of corners prints one, so they must agree."""
    found = {limit_of(table_of_limits, bench, name, place) for place in places}
    if "none" in found:
        raise DatasheetError(f"no specification row of {bench}.{name} at every corner")
    if len(found) > 1:
        raise DatasheetError(f"{bench}.{name} has the limits {' and '.join(sorted(found))} at the corners")
    return found.pop()


def point_label(result):
    return (f"{result['process']}, {result['vddl']:g} V, {result['vddh']:g} V, {result['temp']:g} C")


def printed(result, name):
    return f"{figure(result, name):.{DIGITS[name.rsplit('_', 1)[-1]]}f}"


def write(sheet, source, libs, run, spec):
    """The page of SHEET in reStructuredText."""
    writer = universal_page if isinstance(sheet, Universal) else converter_page
    return writer(sheet, source, libs, run, spec)


def page(cell, sections):
    """The page of CELL from its (title, body lines) sections."""
    lines = ["..", "   " + "-" * 76, f"   {cell}.rst  Datasheet of {cell}", "   " + "-" * 76,
             "   Generated by idulc.datasheet from the bench results of idulc.bench and",
             "   the Liberty files. Do not edit; run make.", "",
             "=" * len(cell), cell, "=" * len(cell), ""]
    for number, (name, body) in enumerate(sections, start=1):
        heading = f"{number} {name}"
        lines += [heading, "-" * len(heading), "", *body]
    return "\n".join(lines).rstrip() + "\n"


def converter_page(sheet, source, libs, run, spec):
    """The page of a converter with one input and one output, beside the kit's counterpart."""
    corners = cells.corners()
    typical, slow = corners[0], next(corner for corner in corners if corner.process == "ss")
    supply_in, supply_out = sheet.supplies
    cell, kit, prefix = cells.cell(sheet.cell), sheet.kit_label, sheet.transient

    # Results
    ours, kits = (read_results(source, name, sheet.transient) for name in (sheet.cell, sheet.kit))
    lowest_ours, lowest_kits = (read_results(source, name, sheet.lowest.bench) for name in (sheet.cell, sheet.kit))

    def both(result, kit_result, name):
        return printed(result, name), printed(kit_result, name)

    # Pins
    pin_rows = []
    for pin in cell.pins:
        caps = []
        for corner in corners:
            lib = corner_lib(libs, corner)
            caps.append(f"{capacitance(lib, sheet.cell, pin.name):.1f}" if pin.direction == "input" else "none")
        pin_rows.append([pin.name, pin.direction, pin.domain, *caps])

    # Points, each as label, result, kit's result and place of its limit
    named_points = [(corner.name, named(ours, corner), named(kits, corner), corner.name) for corner in corners]
    lowest_points = [(corner.name, named(lowest_ours, corner), named(lowest_kits, corner), corner.name)
                     for corner in corners]
    worst_points = []
    if sheet.worst:
        worst_points = [(point_label(result), result, kit_result, place) for (result, place), (kit_result, _) in
                        zip(at_points(ours, slow, spec, prefix), at_points(kits, slow, spec, prefix))]
        lowest_points += [(point_label(result), result, kit_result, place) for (result, place), (kit_result, _) in
                          zip(at_points(lowest_ours, slow, spec, sheet.lowest.bench),
                              at_points(lowest_kits, slow, spec, sheet.lowest.bench))]
    all_points = named_points + worst_points
    first = "Point" if sheet.worst else "Corner"
    sections = []

    # Function
    body = [sheet.summary, "",
            "The pins are given in the table below. The input capacitance is the one "
            "of the Liberty file of each corner, in fF.", ""]
    body += table("Pins", [10, 14, 16, 20, 20, 20], ["Pin", "Direction", "Domain",
                  *(f"Capacitance {corner.name}" for corner in corners)], pin_rows)
    sections.append(("Function", body))

    # Conditions
    text = (f"Every figure of {sheet.cell} on this page was made by {run}. The figures come from "
            f"its netlist extracted from layout by ``signoff extract``. {sheet.kit_run} The input A is "
            "driven by a straight ramp whose 20 % to 80 % time is 0.15 ns. Delays run from 50 % of "
            f"{supply_in} on A to 50 % of {supply_out} on Y.")
    if supply_out == "VDDH":
        text += " " + REAL_EDGE.format(output="Y")
    if sheet.worst:
        text += " " + worst_text([point[3] for point in worst_points], slow)
    text += " The limit of each row is the locked specification's."
    sections.append(("Conditions", [text, ""]))

    # Delay
    body = []
    for index, (load, suffix) in enumerate(sheet.loads):

        # The worst points stand in the first table only, because the
        # specification's worst rows are at that load.
        points = all_points if index == 0 else named_points
        rows = [[label, *both(result, kit_result, f"rise{suffix}_ps"), *both(result, kit_result, f"fall{suffix}_ps"),
                 edge_limit(spec, prefix, suffix, place)] for label, result, kit_result, place in points]
        body += [f"The delays with a load of {load} on Y are given in the table below, in ps.", ""]
        body += table(f"Delay at {load} (ps)", *limited(
            [30, 12, 12, 12, 12, 14],
            [first if index == 0 else "Corner", "Rise", f"{kit} rise", "Fall", f"{kit} fall", "Limit, each edge"],
            rows))
    sections.append(("Delay", body))

    # Power
    rows = [[label, *(f"{printed(result, name)} ({printed(kit_result, name)})"
                      for name in ("power_10f_uw", "power_uw", "power_90f_uw", "internal_uw")),
             limit_of(spec, prefix, "power_uw", place)] for label, result, kit_result, place in named_points]
    body = ["The average power of all supplies over whole periods of a 100 MHz square wave on A "
            f"at 50 % duty is given in the table below, in uW, with {sheet.kit_called} in brackets. "
            "The internal power is the power at 45 fF less the load's C V^2 f.", ""]
    body += table("Average power (uW)", *limited(
        [30, 14, 14, 14, 14, 14], ["Corner", "10 fF", "45 fF", "90 fF", "Internal, 45 fF", "Limit at 45 fF"], rows))
    sections.append(("Power", body))

    # Swing
    rows = [[label, *both(result, kit_result, "y_low_pct"), *both(result, kit_result, "y_high_pct")]
            for label, result, kit_result, place in all_points]
    body = ["The settled levels of Y with a load of 1 pF are given in the table below, as a share "
            f"of {supply_out} in percent. The specification requires the low level "
            f"{required(spec, prefix, 'y_low_pct')} % and the high level {required(spec, prefix, 'y_high_pct')} %.", ""]
    body += table(f"Output levels at 1 pF (% of {supply_out})", [30, 14, 14, 14, 14],
                  [first, "Low", f"{kit} low", "High", f"{kit} high"], rows)
    sections.append(("Output Swing", body))

    # Lowest level
    lowest = sheet.lowest
    rows = [[label, *both(result, kit_result, lowest.figure)] for label, result, kit_result, place in lowest_points]
    text = lowest.sentence
    if (f"{lowest.bench}.{lowest.figure}", "every") in spec:
        text += f" The specification requires {required(spec, lowest.bench, lowest.figure)} V at every {first.lower()}."
    body = [text, ""] + table(lowest.caption, [40, 30, 30], [first, sheet.cell, kit], rows)
    sections.append((lowest.title, body))

    # Paper
    if sheet.paper:
        typical_results = {"transient": named(ours, typical), "lowest": named(lowest_ours, typical)}
        rows = [[row.label, f"{PAPER[row.paper]:.2f}",
                 " and ".join(printed(typical_results[row.bench], name) for name in row.figures)]
                for row in sheet.paper]
        body = ["The reference paper's universal converter in a 90 nm process, sections 4.3 and 4.4 and "
                "Table 2, is given beside the typical figures of this cell in the table below. Its "
                "supplies, process and input edge differ, so the figures show scale only.", ""]
        body += table("The reference paper beside this cell", [50, 25, 25], ["Figure", "Paper", sheet.cell], rows)
        sections.append(("The Reference Paper", body))

    # Power sequencing
    sequencing = sheet.sequencing
    states = read_results(source, sheet.cell, sequencing.bench)
    settled = [named(states, corner) for corner in corners]
    rows = [[label, *(printed(result, name) for result in settled),
             corner_limit(spec, sequencing.bench, name, [corner.name for corner in corners])]
            for name, label in sequencing.rows]
    kit_called = sheet.kit_called[0].upper() + sheet.kit_called[1:]
    body = [" ".join(filter(None, [sequencing.design, sequencing.beyond])), "",
            f"The bench {sequencing.bench} ramps {supply_out} up with {supply_in} at 0 V, ramps {supply_in} "
            f"down from each input state with {supply_out} up, each ramp in 1 us and in 1 ms, and holds both "
            "supplies up in each input state. Each figure is read in the settled state, in which no node has "
            "moved by more than 1 mV over the last millisecond of the transient and a DC operating point "
            "seeded from that state agrees, and is the highest over its cases. The figures at each corner are "
            "given in the table below, with the limit of the specification beside each.", ""]
    body += table("Settled states", [40, 15, 15, 15, 15],
                  ["Figure", *(corner.name for corner in corners), "Limit"], rows)
    body += ["The Liberty marks Y powered down with either supply off, through the power_down_function of Y, "
             f"which is the safer reading for a tool. {kit_called} is not run on this bench, because the deck "
             f"names the internal nodes of {sheet.cell}.", ""]
    sections.append(("Power Sequencing", body))

    return page(sheet.cell, sections)


# ----------------------------------------------------------------------------
# Universal converter
# ----------------------------------------------------------------------------

def select_rows(cell):
    """(select levels, mode, {output: state}) of each select code, from the cell table.

    The selects are the pins of the three_state expressions, S1 before S0, so
    that a select code alone releases an output. A state is "released", a
    constant level, or the input that the output follows. The mode is up
    where a pad-side output follows a core-side input, down for the reverse,
    and block where no output follows one.
    """
    released = {name: liberty.parse_function(text) for name, text in cell.three_state.items()}
    selects = sorted(set().union(*map(liberty.function_pins, released.values())), reverse=True)
    if not selects:
        raise DatasheetError(f"{cell.name} has no three-state output, so no select code")
    data = [pin.name for pin in cell.inputs if pin.name not in selects]
    directions = {("VDDL", "VDDH"): "up", ("VDDH", "VDDL"): "down"}
    rows = []
    for levels in itertools.product((0, 1), repeat=len(selects)):
        cases = [dict(zip(selects, levels)) | dict(zip(data, values))
                 for values in itertools.product((0, 1), repeat=len(data))]
        states, modes = {}, set()
        for output in cell.outputs:
            function = liberty.parse_function(cell.function[output.name])
            values = [liberty.evaluate(function, case) for case in cases]
            followed = [name for name in data if all(value == case[name] for value, case in zip(values, cases))]
            if output.name in released and liberty.evaluate(released[output.name], cases[0]):
                states[output.name] = "released"
            elif len(set(values)) == 1:
                states[output.name] = str(values[0])
            elif len(followed) == 1 and (cell.pin(followed[0]).domain, output.domain) in directions:
                states[output.name] = followed[0]
                modes.add(directions[(cell.pin(followed[0]).domain, output.domain)])
            else:
                raise DatasheetError(f"{cell.name}/{output.name} follows no single input of the other domain "
                                     "in a select code")
        if len(modes) > 1:
            raise DatasheetError(f"{cell.name} converts {' and '.join(sorted(modes))} in one select code")
        rows.append((dict(zip(selects, levels)), modes.pop() if modes else "block", states))
    return rows


def converter(cell, codes, mode):
    """(input, output) of the converter that MODE uses, from the select CODES of CELL."""
    found = {(state, output) for levels, name, states in codes if name == mode
             for output, state in states.items() if state in {pin.name for pin in cell.inputs}}
    if len(found) != 1:
        raise DatasheetError(f"{cell.name} has {len(found)} converters in {mode} mode, not one")
    return found.pop()


def pin_rows(cell, libs, corners):
    """[pin, direction, domain, related supply, capacitance at each corner] of each pin.

    An input and a three-state output have a capacitance, the latter with its
    driver off. Every Liberty file must relate each pin to the supply of its
    domain in the cell table and to VSS.
    """
    files = [corner_lib(libs, corner) for corner in corners]
    stated = [(lib, *liberty_pins(lib, cell.name)) for lib in files]
    rows = []
    for pin in cell.pins:
        caps, related = [], set()
        for lib, pins, femtofarads in stated:
            if pin.name not in pins:
                raise DatasheetError(f"{lib}: no pin {cell.name}/{pin.name}")
            related.add((pins[pin.name].get("related_power_pin"), pins[pin.name].get("related_ground_pin")))
            if pin.direction == "input" or pin.name in cell.three_state:
                caps.append(f"{pin_capacitance(pins, femtofarads, lib, cell.name, pin.name):.1f}")
            else:
                caps.append("none")
        if related != {(pin.domain, GROUND)}:
            raise DatasheetError(f"the Liberty files relate {cell.name}/{pin.name} to {sorted(related, key=str)}, "
                                 f"and the cell table to {pin.domain} and {GROUND}")
        rows.append([pin.name, pin.direction, DOMAINS[pin.domain], pin.domain, *caps])
    return rows


def worst_text(places, slow):
    """The worst points in words, from their (corner, VDDH, temperature) places."""
    vddhs, temps = sorted({place[1] for place in places}), sorted({place[2] for place in places})
    text = "The worst points use the slow models with VDDL at its slow value, "
    if len(set(places)) == len(vddhs) * len(temps):
        return (text + f"VDDH at {' and '.join(f'{vddh:.2f} V' for vddh in vddhs)}, "
                f"and {' and '.join(f'{temp:g} C' for temp in temps)}.")
    parts = [f"at VDDH {vddh:.2f} V and {' and '.join(f'{place[2]:g} C' for place in group)}" for vddh, group in
             itertools.groupby(sorted(places, key=lambda place: place[1:]), key=lambda place: place[1])]
    text += f"{', and '.join(parts)}."
    if not any(math.isclose(place[1], slow.vddh) and math.isclose(place[2], slow.temp) for place in places):
        text += f" The slow corner itself stands for VDDH {slow.vddh:.2f} V and {slow.temp:g} C."
    return text


def corner_table(part, source, cell, corners, spec):
    """The body of a section of figures read at the named corners alone."""
    found = read_results(source, cell, part.bench)
    settled = [named(found, corner) for corner in corners]
    names = [corner.name for corner in corners]
    rows = [[label, *(printed(result, name) for result in settled),
             *([own_limit(part.bench, name) or corner_limit(spec, part.bench, name, names)] if part.limited else [])]
            for name, label in part.rows]
    widths = [40, 15, 15, 15, 15] if part.limited else [40, 20, 20, 20]
    header = ["Figure", *names, *(["Limit"] if part.limited else [])]
    body = [line for paragraph in part.text for line in (paragraph, "")]
    return body + table(part.caption, widths, header, rows)


def universal_page(sheet, source, libs, run, spec):
    """The page of the universal converter, beside the reference paper."""
    corners = cells.corners()
    typical, slow = corners[0], next(corner for corner in corners if corner.process == "ss")
    cell, bench = cells.cell(sheet.cell), sheet.transient
    codes = select_rows(cell)
    up_input, up_output = converter(cell, codes, "up")
    down_input, down_output = converter(cell, codes, "down")
    up, down = up_output.lower(), down_output.lower()
    sections = []

    # Results, each point as label, result and place of its limit
    ours, lowest_ours = (read_results(source, sheet.cell, name) for name in (bench, sheet.lowest.bench))
    named_points = [(corner.name, named(ours, corner), corner.name) for corner in corners]
    worst_points = [(point_label(result), result, place) for result, place in at_points(ours, slow, spec, bench)]
    lowest_points = [(corner.name, named(lowest_ours, corner), corner.name) for corner in corners]
    lowest_points += [(point_label(result), result, place)
                      for result, place in at_points(lowest_ours, slow, spec, sheet.lowest.bench)]
    all_points = named_points + worst_points

    # Function
    select = [[*map(str, levels.values()), mode,
               *(state if state in ("released", "0", "1") else f"{state} on {output.domain}"
                 for output, state in ((cell.pin(name), state) for name, state in states.items()))]
              for levels, mode, states in codes]
    selects = list(codes[0][0])
    body = [sheet.summary, "",
            "The mode of each select code is given in the table below. A released output is in high impedance.", ""]
    body += table("Select code", [10] * len(selects) + [16] + [32] * len(cell.outputs),
                  [*selects, "Mode", *(output.name for output in cell.outputs)], select)
    body += ["The pins are given in the table below. Every pin's related ground pin is VSS. The capacitance "
             f"of each input, and of {up_output} with its driver off, is the one of the Liberty file of each "
             "corner, in fF.", ""]
    body += table("Pins", [8, 12, 10, 12, 19, 19, 20],
                  ["Pin", "Direction", "Domain", "Related supply", *(f"Capacitance {corner.name}" for corner in corners)],
                  pin_rows(cell, libs, corners))
    sections.append(("Function", body))

    # Conditions
    domain = {pin.name: pin.domain for pin in cell.pins}
    text = (f"Every figure of this page was made by {run}. The figures of {sheet.cell} come from its netlist "
            "extracted from layout by ``signoff extract``. The kit has no universal converter, so no kit cell "
            "stands beside them, and the reference paper's universal converter stands in its place in a section "
            f"of its own. {sheet.edges} {REAL_EDGE.format(output=up_output)} Delays run from 50 % of "
            f"{domain[up_input]} on {up_input} to 50 % of {domain[up_output]} on {up_output} in up mode, "
            f"and from 50 % of {domain[down_input]} on "
            f"{down_input} to 50 % of {domain[down_output]} on {down_output} in down mode. "
            f"{worst_text([place for _, _, place in worst_points], slow)} The limit of each row is the locked "
            "specification's.")
    sections.append(("Conditions", [text, ""]))

    # Delay
    rows = [[label, printed(result, f"{up}_rise_ps"), printed(result, f"{up}_fall_ps"),
             edge_limit(spec, bench, "", place, f"{up}_")] for label, result, place in all_points]
    slowest = max(((figure(result, f"{up}_{edge}_ps"), label, edge) for label, result, _ in all_points
                   for edge in ("rise", "fall")), key=lambda one: one[0])
    body = [f"The delays of {up_output} in up mode with a load of 45 fF are given in the table below, in ps.", ""]
    body += table(f"Delay of {up_output} at 45 fF (ps)", *limited(
        [40, 15, 15, 20], ["Point", "Rise", "Fall", "Limit, each edge"], rows))
    body += [f"The slowest edge of {up_output} is the {slowest[2]} at {slowest[1]}, the worst supply case of "
             "the table.", ""]
    rows = [[label, printed(result, f"{down}_rise_ps"), printed(result, f"{down}_fall_ps"),
             edge_limit(spec, bench, "", place, f"{down}_")] for label, result, place in named_points]
    body += [f"The delays of {down_output} in down mode with a load of 45 fF are given in the table below, "
             "in ps.", ""]
    body += table(f"Delay of {down_output} at 45 fF (ps)", *limited(
        [40, 15, 15, 20], ["Corner", "Rise", "Fall", "Limit, each edge"], rows))
    sections.append(("Delay", body))

    # Power
    rows = [[label, *(printed(result, name) for name in
                      ("up_power_10f_uw", "up_power_uw", "up_power_90f_uw", "up_internal_uw", "down_power_uw")),
             limit_of(spec, bench, "up_power_uw", place)] for label, result, place in named_points]
    body = ["The average power of all supplies over whole periods of a 100 MHz square wave at 50 % duty is "
            f"given in the table below, in uW. The wave drives {up_input} in up mode and {down_input} in down "
            "mode. The internal power is the up-mode power at 45 fF less the load's C V^2 f.", ""]
    body += table("Average power (uW)", *limited(
        [25, 12, 12, 12, 13, 13, 13],
        ["Corner", "Up, 10 fF", "Up, 45 fF", "Up, 90 fF", "Up internal, 45 fF", "Down, 45 fF", "Limit, up at 45 fF"],
        rows))
    sections.append(("Power", body))

    # Swing
    places = {up: [place for _, _, place in all_points], down: [place for _, _, place in named_points]}
    bounds = {(name, level): corner_limit(spec, bench, f"{name}_{level}_pct", places[name])
              for name in (up, down) for level in ("low", "high")}
    if all(bounds[(up, level)] == bounds[(down, level)] for level in ("low", "high")):
        text = (f"The specification requires each low level {bounds[(up, 'low')]} % and each high level "
                f"{bounds[(up, 'high')]} %.")
    else:
        text = (f"The specification requires the low level of {up_output} {bounds[(up, 'low')]} % and its high "
                f"level {bounds[(up, 'high')]} %, and the low level of {down_output} {bounds[(down, 'low')]} % "
                f"and its high level {bounds[(down, 'high')]} %.")
    body = [text, ""]
    for name, output, mode, points, first in ((up, up_output, "up", all_points, "Point"),
                                              (down, down_output, "down", named_points, "Corner")):
        supply = domain[output]
        rows = [[label, printed(result, f"{name}_low_pct"), printed(result, f"{name}_high_pct")]
                for label, result, _ in points]
        body += [f"The settled levels of {output} in {mode} mode with a load of 1 pF are given in the table "
                 f"below, as a share of {supply} in percent.", ""]
        body += table(f"Levels of {output} at 1 pF (% of {supply})", [40, 20, 20], [first, "Low", "High"], rows)
    sections.append(("Output Swing", body))

    # Modes and mode changes
    sections.append((sheet.modes.title, corner_table(sheet.modes, source, sheet.cell, corners, spec)))
    sections.append((sheet.mode_change.title, corner_table(sheet.mode_change, source, sheet.cell, corners, spec)))

    # Lowest level
    lowest = sheet.lowest
    rows = [[label, printed(result, lowest.figure)] for label, result, _ in lowest_points]
    text = (f"{lowest.sentence} The specification requires "
            f"{corner_limit(spec, lowest.bench, lowest.figure, [place for _, _, place in lowest_points])} V at "
            "every point.")
    body = [text, ""] + table(lowest.caption, [50, 50], ["Point", sheet.cell], rows)
    sections.append((lowest.title, body))

    # Paper
    typical_results = {"transient": named(ours, typical), "lowest": named(lowest_ours, typical)}
    rows = [[row.label, f"{PAPER[row.paper]:.2f}",
             " and ".join(printed(typical_results[row.bench], name) for name in row.figures)]
            for row in sheet.paper]
    body = ["The reference paper's universal converter in a 90 nm process, sections 4.3 and 4.4 and Table 2, "
            "is given beside the typical figures of this cell in the table below. The paper gives one power for "
            "the whole converter, and this cell's is that of up mode. The paper's supplies, process and input "
            "edge differ, so its figures show scale only and are no pass marks.", ""]
    body += table("The reference paper beside this cell", [50, 25, 25], ["Figure", "Paper", sheet.cell], rows)
    sections.append(("The Reference Paper", body))

    # Power sequencing
    sections.append((sheet.sequencing.title, corner_table(sheet.sequencing, source, sheet.cell, corners, spec)))
    return page(sheet.cell, sections)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(committed, generated):
    """The lines in which each datasheet of the folder GENERATED differs from its copy in COMMITTED.

    Both are printed to the same digits, so a figure that rounds alike
    prints alike and any difference is a figure that moved.
    """
    committed, generated = Path(committed), Path(generated)
    made = sorted(path.name for path in generated.glob("*.rst"))
    if not made:
        raise DatasheetError(f"no datasheet in {generated}")
    kept = sorted(path.name for path in committed.glob("*.rst"))
    differences = [f"{name}: no such committed datasheet" for name in made if name not in kept]
    differences += [f"{name}: committed, but no longer generated" for name in kept if name not in made]
    for name in sorted(set(made) & set(kept)):
        old, new = (folder.joinpath(name).read_text().split("\n") for folder in (committed, generated))
        for at, (was, now) in enumerate(itertools.zip_longest(old, new, fillvalue="")):
            if was != now:
                differences.append(f"{name}, line {at + 1}: committed {was.strip()[:100]!r}, generated {now.strip()[:100]!r}")
    return differences


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--compare":
        try:
            differences = compare(arguments[1], arguments[2])
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 2
        for line in differences:
            print(f"datasheet: {line}")
        if differences:
            print(f"datasheet: {len(differences)} lines differ; run make and commit doc/datasheets")
            return 1
        print(f"datasheet: every datasheet in {arguments[1]} equals the one generated in {arguments[2]}")
        return 0
    if len(arguments) < 4:
        print("usage: python -m idulc.datasheet SIGNOFF_RUN KIT_REPORT OUT_FOLDER LIB...\n"
              "       python -m idulc.datasheet --compare COMMITTED_FOLDER GENERATED_FOLDER", file=sys.stderr)
        return 2
    source = Figures(Path(arguments[0]), Path(arguments[1]))
    out, libs = Path(arguments[2]), arguments[3:]
    try:
        run, spec = run_name(), limits()
        texts = {name: write(sheet, source, libs, run, spec) for name, sheet in SHEETS.items()}
    except (DatasheetError, cells.CellError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.rst").write_text(text)
        print(f"datasheet: wrote {out / name}.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
