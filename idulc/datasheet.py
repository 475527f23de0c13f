# ----------------------------------------------------------------------------
# datasheet.py  Cell datasheets from bench results and Liberty
# ----------------------------------------------------------------------------
"""Writes the one-page datasheet of each characterised cell (architecture,
section 5.4) into doc/datasheets/CELL.rst.

The figures come from the JSON files that `make benches` writes with
idulc.bench, one for each cell, bench and point, and the pin capacitances
from the Liberty files. The kit's cell and the reference paper stand beside
each figure and are never pass marks. The limits printed beside are read
from the locked specification.
"""

import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from idulc import cells, liberty
from idulc.liberty import LibertyError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"


class DatasheetError(Exception):
    """A bench result or Liberty file that the datasheet needs is missing or unreadable."""


# ----------------------------------------------------------------------------
# Cells with a datasheet
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sheet:
    cell: str
    kit: str                # the kit's cell on the same benches
    transient: str          # bench of swing, delay and power
    lowest: str             # bench of the lowest stable VDDL
    summary: str            # the function, in one sentence
    power_down: str         # the behaviour with a supply off


SHEETS = {
    "idulc_levelup_1": Sheet(
        cell      = "idulc_levelup_1",
        kit       = "sg13g2_LevelUp",
        transient = "levelup_1_transient",
        lowest    = "levelup_1_lowest_vddl",
        summary   = ("idulc_levelup_1 is the cross-coupled level-up of the reference paper, section 4.1. "
                     "It converts the core-side input A, which swings between VSS and VDDL, to the "
                     "pad-side output Y, which swings between VSS and VDDH, with Y equal to A."),
        power_down = ("With VDDL at 0 V and VDDH up, the latch of idulc_levelup_1 is not held, so Y is not "
                      "defined and the cell may draw current from VDDH. The third review of the plan measured "
                      "Y at 3.15 V and 32.9 uA from VDDH at typical after VDDH came up alone (R12). The Liberty "
                      "states this as the power_down_function of Y. A pad-side output that must hold a value "
                      "while the core is off goes through idulc_isoclamp_1. The power-sequencing rows of the "
                      "specification are not met yet and stand on the pending list."),
    ),
}

# The reference paper's universal converter, 90 nm, section 4.3, section 4.4 and Table 2.
PAPER = {
    "delay_ps":     80.35,
    "power_10f_uw": 17.23,
    "power_uw":     19.89,
    "power_90f_uw": 23.27,
    "vddl_v":       0.65,
}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_results(folder, cell, bench):
    """{point name: result} of CELL on BENCH."""
    place = Path(folder) / cell / bench
    files = sorted(place.glob("*.json"))
    if not files:
        raise DatasheetError(f"no results of {cell} on {bench} in {place}")
    found = {}
    for path in files:
        try:
            result = json.loads(path.read_text())
            found[result["point"]] = result
            for key in ("vddl", "vddh", "temp", "process", "figures"):
                result[key]
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: not a bench result ({error!r})") from None
    return found


def named(results, corner):
    if corner.name not in results:
        raise DatasheetError(f"no result at {corner.name}")
    return results[corner.name]


def worst(results, corner):
    """The results at the slow corner's worst points, in order of VDDH and temperature."""
    points = [result for name, result in results.items() if name.startswith(corner.name + "_")]
    if len(points) != 4:
        raise DatasheetError(f"{len(points)} worst points at {corner.name}, not 4")
    return sorted(points, key=lambda result: (result["vddh"], result["temp"]))


def figure(result, name):
    if name not in result["figures"]:
        raise DatasheetError(f"{result['cell']} at {result['point']} has no figure {name}")
    return float(result["figures"][name])


def capacitance(lib, cell, pin):
    """Input capacitance of PIN of CELL in the Liberty file LIB, in fF."""
    try:
        library = liberty.read(lib)
        scale, unit = library.get("capacitive_load_unit", [None, None])
        femtofarads = float(scale) * {"pf": 1e3, "ff": 1.0}[unit.lower()]
        group = next(one for one in library.all("cell") if one.name == cell)
        return float(next(one for one in group.all("pin") if one.name == pin).get("capacitance")) * femtofarads
    except (LibertyError, KeyError, TypeError, ValueError, AttributeError, StopIteration) as error:
        raise DatasheetError(f"{lib}: no capacitance of {cell}/{pin} in fF ({error!r})") from None


def limits(path=LIMITS):
    """{(figure, corner or 'worst'): (min, max)} of the binding rows."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: no specification rows ({error!r})") from None
    found = {}
    for row in rows:
        if row.get("stretch"):
            continue
        places = ["worst"] if "at" in row else row.get("corners", ["every"])
        for place in places:
            found[(row["figure"], place)] = (row.get("min"), row.get("max"))
    return found


def run_name():
    """The make target and commit that made the figures."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "idulc"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit ({error})") from None
    return f"``make benches`` at commit {commit}" + (" with uncommitted changes" if changed else "")


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def table(caption, widths, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return lines + [""]


def bound(limit):
    low, high = limit
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def limit_of(table_of_limits, bench, name, place):
    for key in ((f"{bench}.{name}", place), (f"{bench}.{name}", "every")):
        if key in table_of_limits:
            return bound(table_of_limits[key])
    return "none"


def point_label(result):
    return (f"{result['process']}, {result['vddl']:g} V, {result['vddh']:g} V, {result['temp']:g} C")


def write(sheet, bench_folder, libs, run, spec):
    corners = cells.corners()
    typical, slow = corners[0], next(corner for corner in corners if corner.process == "ss")
    ours, kits = (read_results(bench_folder, name, sheet.transient) for name in (sheet.cell, sheet.kit))
    lowest_ours, lowest_kit = (read_results(bench_folder, name, sheet.lowest) for name in (sheet.cell, sheet.kit))
    cell = cells.cell(sheet.cell)
    prefix = sheet.transient

    def ps(value):
        return f"{value:.0f}"

    def both(result, kit, name, digits):
        return f"{figure(result, name):.{digits}f}", f"{figure(kit, name):.{digits}f}"

    # Pins
    pin_rows = []
    for pin in cell.pins:
        caps = []
        for corner in corners:
            lib = next((path for path in libs if corner.name in Path(path).name), None)
            if lib is None:
                raise DatasheetError(f"no Liberty file of {corner.name}")
            caps.append(f"{capacitance(lib, sheet.cell, pin.name):.1f}" if pin.direction == "input" else "none")
        pin_rows.append([pin.name, pin.direction, pin.domain, *caps])

    # Points
    named_points = [(corner, named(ours, corner), named(kits, corner)) for corner in corners]
    worst_points = list(zip(worst(ours, slow), worst(kits, slow)))

    title = sheet.cell
    lines = ["..", "   " + "-" * 76, f"   {sheet.cell}.rst  Datasheet of {sheet.cell}", "   " + "-" * 76,
             "   Generated by idulc.datasheet from the bench results of idulc.bench and",
             "   the Liberty files. Do not edit; run make.", "",
             "=" * len(title), title, "=" * len(title), ""]

    lines += ["1 Function", "-" * 10, "", sheet.summary, "",
              "The pins are given in the table below. The input capacitance is the one "
              "of the Liberty file of each corner, in fF.", ""]
    lines += table("Pins", [10, 14, 16, 20, 20, 20], ["Pin", "Direction", "Domain",
                   *(f"Capacitance {corner.name}" for corner in corners)], pin_rows)

    lines += ["2 Conditions", "-" * 12, "",
              f"Every figure of this page was made by {run}. The figures of {sheet.cell} come from "
              f"its netlist extracted from layout by ``signoff extract``. The figures of the kit's "
              f"{sheet.kit} come from the same bench decks run on the kit's schematic netlist, because "
              "the kit ships no extracted netlist of it. That netlist has no wiring capacitance, "
              "which favours the kit's cell. The input A is driven by a straight ramp whose 20 % to "
              "80 % time is 0.15 ns. Delays run from 50 % of VDDL on A to 50 % of VDDH on Y. The "
              "worst points use the slow models with VDDL at its slow value, VDDH at 3.00 V and "
              "3.60 V, and -40 C and 125 C. The limit of each row is the locked specification's.", ""]

    # Delay
    rows = []
    for corner, result, kit in named_points:
        rows.append([corner.name, *both(result, kit, "rise_ps", 0), *both(result, kit, "fall_ps", 0),
                     limit_of(spec, prefix, "rise_ps", corner.name)])
    for result, kit in worst_points:
        rows.append([point_label(result), *both(result, kit, "rise_ps", 0), *both(result, kit, "fall_ps", 0),
                     limit_of(spec, prefix, "rise_ps", "worst")])
    lines += ["3 Delay", "-" * 7, "",
              "The delays with a load of 45 fF on Y are given in the table below, in ps.", ""]
    lines += table("Delay at 45 fF (ps)", [30, 12, 12, 12, 12, 14],
                   ["Point", "Rise", f"{sheet.kit} rise", "Fall", f"{sheet.kit} fall", "Limit, each edge"], rows)
    rows = [[corner.name, *both(result, kit, "rise_200f_ps", 0), *both(result, kit, "fall_200f_ps", 0),
             limit_of(spec, prefix, "rise_200f_ps", corner.name)] for corner, result, kit in named_points]
    lines += ["The delays with a load of 200 fF on Y are given in the table below, in ps.", ""]
    lines += table("Delay at 200 fF (ps)", [30, 12, 12, 12, 12, 14],
                   ["Corner", "Rise", f"{sheet.kit} rise", "Fall", f"{sheet.kit} fall", "Limit, each edge"], rows)

    # Power
    rows = []
    for corner, result, kit in named_points:
        rows.append([corner.name, *(f"{figure(result, name):.1f} ({figure(kit, name):.1f})"
                                    for name in ("power_10f_uw", "power_uw", "power_90f_uw", "internal_uw")),
                     limit_of(spec, prefix, "power_uw", corner.name)])
    lines += ["4 Power", "-" * 7, "",
              "The average power of all supplies over whole periods of a 100 MHz square wave on A "
              "at 50 % duty is given in the table below, in uW, with the kit's cell in brackets. "
              "The internal power is the power at 45 fF less the load's C V^2 f.", ""]
    lines += table("Average power (uW)", [30, 14, 14, 14, 14, 14],
                   ["Corner", "10 fF", "45 fF", "90 fF", "Internal, 45 fF", "Limit at 45 fF"], rows)

    # Swing
    rows = []
    for corner, result, kit in named_points:
        rows.append([corner.name, *both(result, kit, "y_low_pct", 2), *both(result, kit, "y_high_pct", 2)])
    for result, kit in worst_points:
        rows.append([point_label(result), *both(result, kit, "y_low_pct", 2), *both(result, kit, "y_high_pct", 2)])
    lines += ["5 Output Swing", "-" * 14, "",
              "The settled levels of Y with a load of 1 pF are given in the table below, as a share "
              "of VDDH in percent. The specification requires the low level at most 5 % and the high "
              "level at least 95 %.", ""]
    lines += table("Output levels at 1 pF (% of VDDH)", [30, 14, 14, 14, 14],
                   ["Point", "Low", f"{sheet.kit} low", "High", f"{sheet.kit} high"], rows)

    # Lowest VDDL
    rows = []
    for corner in corners:
        rows.append([corner.name, f"{figure(named(lowest_ours, corner), 'vddl_v'):.2f}",
                     f"{figure(named(lowest_kit, corner), 'vddl_v'):.2f}"])
    for result, kit in zip(worst(lowest_ours, slow), worst(lowest_kit, slow)):
        rows.append([point_label(result), f"{figure(result, 'vddl_v'):.2f}", f"{figure(kit, 'vddl_v'):.2f}"])
    lines += ["6 Lowest Stable VDDL", "-" * 19, "",
              "The lowest VDDL at which Y still reaches 95 % of VDDH and falls to 5 % within half a "
              "period at 100 MHz, with 45 fF, at that VDDL and every VDDL above it, is given in the "
              f"table below, in V. The specification requires at most "
              f"{spec.get((f'{sheet.lowest}.vddl_v', 'every'), (None, 1.0))[1]:g} V at every point.", ""]
    lines += table("Lowest stable VDDL (V)", [40, 30, 30], ["Point", sheet.cell, sheet.kit], rows)

    # Paper
    typical_result = named(ours, typical)
    lines += ["7 The Reference Paper", "-" * 21, "",
              "The reference paper's universal converter in a 90 nm process, sections 4.3 and 4.4 and "
              "Table 2, is given beside the typical figures of this cell in the table below. Its "
              "supplies, process and input edge differ, so the figures show scale only.", ""]
    rows = [["Up-conversion delay at 45 fF (ps)", f"{PAPER['delay_ps']:.2f}",
             f"{ps(figure(typical_result, 'rise_ps'))} and {ps(figure(typical_result, 'fall_ps'))}"],
            ["Average power at 10 fF (uW)", f"{PAPER['power_10f_uw']:.2f}", f"{figure(typical_result, 'power_10f_uw'):.1f}"],
            ["Average power at 45 fF (uW)", f"{PAPER['power_uw']:.2f}", f"{figure(typical_result, 'power_uw'):.1f}"],
            ["Average power at 90 fF (uW)", f"{PAPER['power_90f_uw']:.2f}", f"{figure(typical_result, 'power_90f_uw'):.1f}"],
            ["Lowest stable up-conversion input (V)", f"{PAPER['vddl_v']:.2f}",
             f"{figure(named(lowest_ours, typical), 'vddl_v'):.2f}"]]
    lines += table("The reference paper beside this cell", [50, 25, 25], ["Figure", "Paper", sheet.cell], rows)

    lines += ["8 Power-Down Behaviour", "-" * 22, "", sheet.power_down, ""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 3:
        print("usage: python -m idulc.datasheet BENCH_FOLDER LIB... OUT_FOLDER", file=sys.stderr)
        return 2
    bench_folder, libs, out = arguments[0], arguments[1:-1], Path(arguments[-1])
    try:
        run, spec = run_name(), limits()
        texts = {name: write(sheet, bench_folder, libs, run, spec) for name, sheet in SHEETS.items()}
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
