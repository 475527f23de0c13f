# ----------------------------------------------------------------------------
# verilog.py  Verilog models with specify delays from Liberty
# ----------------------------------------------------------------------------
"""Writes a cell's Verilog model from the Liberty file of the typical corner
(architecture, section 5.3). The model holds the Liberty function as a
continuous assignment and a specify block. Each path delay is the Liberty
entry at the middle slew and the 45 fF load, rise and fall.

The model has no supply ports, as the kit's own stdcell models have none.

Usage: python -m idulc.verilog CELL TYPICAL.lib OUT.v
"""

import re
import sys
from pathlib import Path

from idulc import cells, liberty
from idulc.cells import CellError
from idulc.characterise import MIDDLE_LOAD_PF, MIDDLE_SLEW_NS
from idulc.liberty import LibertyError

GENERATOR = "idulc.verilog"
TIMESCALE = "`timescale 1ns/1ps"
OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^"}
POLARITY  = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


class VerilogError(Exception):
    """A cell or Liberty file from which no true model can be written."""


# ----------------------------------------------------------------------------
# Corner, expressions and units
# ----------------------------------------------------------------------------

def typical():
    """The sign-off corner with typical transistors."""
    found = [corner for corner in cells.corners() if corner.process == "tt"]
    if len(found) != 1:
        raise VerilogError(f"the corners file has {len(found)} typical corners, not one")
    return found[0]


def expression(tree):
    """A function tree as a Verilog expression."""
    if isinstance(tree, tuple):
        if tree[0] == "!":
            return f"~{expression(tree[1])}"
        return f"({expression(tree[1])} {OPERATORS[tree[0]]} {expression(tree[2])})"
    if isinstance(tree, str):
        return tree
    return f"1'b{tree}"


def time_scale(group):
    """Nanoseconds per Liberty time unit."""
    text = group.get("time_unit", "").strip().lower()
    found = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", text)
    if not found:
        raise VerilogError(f"the Liberty time_unit {text!r} can't be read")
    return float(found[1]) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[found[2]]


def load_scale(group):
    """Picofarads per Liberty capacitive load unit."""
    found = group.get("capacitive_load_unit", [])
    if len(found) != 2 or found[1].lower() not in ("ff", "pf") or not re.fullmatch(r"\d+(?:\.\d*)?", found[0]):
        raise VerilogError(f"the Liberty capacitive_load_unit {found!r} can't be read")
    return float(found[0]) * {"ff": 1e-3, "pf": 1.0}[found[1].lower()]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def paths(cell, group, scale, farads):
    """[(input, output, sense, rise ns, fall ns)] for every arc that the function needs."""
    pins = {pin.name: pin for pin in group.all("pin")}
    found = []
    for output in cell.outputs:
        if output.name not in pins:
            raise VerilogError(f"the Liberty cell {cell.name} has no pin {output.name}")
        stated = pins[output.name]
        tree = liberty.parse_function(stated.get("function", ""))
        names = [pin.name for pin in cell.inputs]
        if stray := liberty.function_pins(tree) - set(names):
            raise VerilogError(f"the Liberty function of {cell.name}/{output.name} names {sorted(stray)}, which are no inputs")
        for related in sorted(liberty.function_pins(tree), key=names.index):
            timings = [timing for timing in stated.all("timing") if timing.get("related_pin", "").split() == [related]]
            if len(timings) != 1:
                raise VerilogError(f"{cell.name}: Liberty has {len(timings)} arcs from {related} to {output.name}, not one")
            timing, delays = timings[0], {}
            for edge in ("rise", "fall"):
                tables = timing.all(f"cell_{edge}")
                if len(tables) != 1:
                    raise VerilogError(f"{cell.name}: the arc {related} to {output.name} has no cell_{edge}")
                delays[edge] = liberty.entry(tables[0], MIDDLE_SLEW_NS / scale, MIDDLE_LOAD_PF / farads) * scale
            found.append((related, output.name, timing.get("timing_sense", "non_unate"), delays["rise"], delays["fall"]))
    return found


def model(cell_name, lib):
    """The Verilog text of CELL_NAME from the typical Liberty file LIB."""
    try:
        cell = cells.cell(cell_name)
    except CellError as error:
        raise VerilogError(str(error)) from None
    library = liberty.read(lib)
    netlist = re.search(rf"^ \*\s+cell {re.escape(cell.name)}: .*?, from (\S+) ", Path(lib).read_text(errors="replace"), re.M)
    if netlist is None:
        raise VerilogError(f"the header of {lib} names no netlist of {cell.name}")
    wanted = f"idulc_{typical().name}"
    if library.name != wanted:
        raise VerilogError(f"{lib} is the library {library.name}, not the typical {wanted}")
    groups = [group for group in library.all("cell") if group.name == cell.name]
    if len(groups) != 1:
        raise VerilogError(f"{lib} has {len(groups)} cells {cell.name}, not one")
    group, scale, farads = groups[0], time_scale(library), load_scale(library)

    # Ports must be the cell table's, in its directions.
    stated = {pin.name: pin.get("direction") for pin in group.all("pin")}
    table = {pin.name: pin.direction for pin in cell.pins}
    if stated != table:
        raise VerilogError(f"the Liberty pins of {cell.name} are {stated}, and the cell table has {table}")

    lines = [
        f"// {cell.name}.v  Verilog model of {cell.name}",
        f"// Generated by {GENERATOR} from {lib}, characterised on {netlist[1]}. Do not edit.",
        f"// Each specify delay is the Liberty entry at slew {MIDDLE_SLEW_NS:g} ns and load {MIDDLE_LOAD_PF:g} pF.",
        "",
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});",
    ]
    width = max(len(pin.direction) for pin in cell.pins)
    lines += [f"  {pin.direction:<{width}} {pin.name};" for pin in cell.pins]
    lines.append("")

    # Function
    for output in cell.outputs:
        pins = group.all("pin")
        function = next(pin for pin in pins if pin.name == output.name).get("function")
        if not function:
            raise VerilogError(f"the Liberty pin {cell.name}/{output.name} has no function")
        lines.append(f"  assign {output.name} = {expression(liberty.parse_function(function))};")
    lines.append("")

    # Specify
    lines.append("  specify")
    for related, output, sense, rise, fall in paths(cell, group, scale, farads):
        lines.append(f"    ({related} {POLARITY.get(sense, '')}=> {output}) = ({rise:.6g}, {fall:.6g});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m idulc.verilog CELL TYPICAL.lib OUT.v", file=sys.stderr)
        return 2
    cell, lib, out = arguments
    try:
        text = model(cell, lib)
    except (VerilogError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
