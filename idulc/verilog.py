# ----------------------------------------------------------------------------
# verilog.py  Verilog models with specify delays from Liberty
# ----------------------------------------------------------------------------
"""Writes a cell's Verilog model from the Liberty file of the typical corner
(architecture, section 5.3). The model holds the Liberty function as a
continuous assignment and a specify block. Each path delay is the Liberty
entry at the middle slew and the 45 fF load, rise and fall.

A three-state output is 1'bz while its Liberty three_state expression is
true. A timing group with a `when` becomes a conditional path, and the
enable and disable groups of a select pin become one path with the six
delays 01, 10, 0z, z1, 1z and z0.

The model has no supply ports, as the kit's own stdcell models have none.

Usage: python -m idulc.verilog CELL TYPICAL.lib OUT.v
"""

import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from idulc import cells, liberty
from idulc.cells import CellError
from idulc.characterise import MIDDLE_LOAD_PF, MIDDLE_SLEW_NS
from idulc.liberty import LibertyError

GENERATOR = "idulc.verilog"
TIMESCALE = "`timescale 1ns/1ps"
OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^"}
ENABLE    = "three_state_enable"
DISABLE   = "three_state_disable"


class VerilogError(Exception):
    """A cell or Liberty file from which no true model can be written."""


@dataclass(frozen=True)
class SpecifyPath:
    related: str
    output: str
    condition: object       # tree of the Liberty when, or None
    delays: tuple           # ns: rise and fall, or 01, 10, 0z, z1, 1z and z0

    def line(self):
        # Write every path without polarity, as the kit's models do,
        # because Yosys refuses a polarity joined to => (its issue 2675).
        delays = ", ".join(f"{delay:.6g}" for delay in self.delays)
        path = f"({self.related} => {self.output}) = ({delays});"
        return f"    {path}" if self.condition is None else f"    if {bracketed(self.condition)} {path}"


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


def bracketed(tree):
    """A function tree as a Verilog expression inside one pair of brackets."""
    text = expression(tree)
    return text if isinstance(tree, tuple) and tree[0] != "!" else f"({text})"


def truth(tree, names):
    """The levels of TREE over every level of NAMES. No tree is always true."""
    return [1 if tree is None else liberty.evaluate(tree, dict(zip(names, levels)))
            for levels in itertools.product((0, 1), repeat=len(names))]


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
# Arcs
# ----------------------------------------------------------------------------

def three_state(cell, stated):
    """The Liberty three_state tree of the output pin group STATED, or None, as the cell table has it."""
    names = [pin.name for pin in cell.inputs]
    table = cell.three_state.get(stated.name)
    text = stated.get("three_state")
    if (table is None) != (text is None):
        raise VerilogError(f"the Liberty three_state of {cell.name}/{stated.name} is {text!r}, "
                           f"and the cell table has {table!r}")
    if text is None:
        return None
    tree = liberty.parse_function(text)
    if stray := liberty.function_pins(tree) - set(names):
        raise VerilogError(f"the Liberty three_state of {cell.name}/{stated.name} names {sorted(stray)}, "
                           "which are no inputs")
    if truth(tree, names) != truth(liberty.parse_function(table), names):
        raise VerilogError(f"the Liberty three_state of {cell.name}/{stated.name} is {text!r}, "
                           f"and the cell table has {table!r}")
    return tree


def condition(cell, output, related, timing):
    """The when of TIMING as a tree, or None where it has none."""
    text = timing.get("when")
    if text is None:
        return None
    try:
        tree = liberty.parse_function(text)
    except LibertyError as error:
        raise VerilogError(f"{cell.name}: the when of the arc {related} to {output} can't be read ({error})") from None
    others = {pin.name for pin in cell.inputs} - {related}
    if stray := liberty.function_pins(tree) - others:
        raise VerilogError(f"{cell.name}: the when {text!r} of the arc {related} to {output} names "
                           f"{sorted(stray)}, which are no other inputs")
    return tree


def arcs(stated, related, kinds):
    """The timing groups of the pin group STATED from RELATED whose type is one of KINDS."""
    return [timing for timing in stated.all("timing")
            if timing.get("related_pin", "").split() == [related] and timing.get("timing_type", "combinational") in kinds]


def delay(cell, arc, timing, edge, scale, farads):
    tables = timing.all(f"cell_{edge}")
    if len(tables) != 1:
        raise VerilogError(f"{cell.name}: the arc {arc} has no cell_{edge}")
    return liberty.entry(tables[0], MIDDLE_SLEW_NS / scale, MIDDLE_LOAD_PF / farads) * scale


def paths(cell, group, scale, farads):
    """The specify paths of every arc that the function and the three_state of each output need."""
    pins = {pin.name: pin for pin in group.all("pin")}
    names = [pin.name for pin in cell.inputs]
    found = []
    for output in cell.outputs:
        if output.name not in pins:
            raise VerilogError(f"the Liberty cell {cell.name} has no pin {output.name}")
        stated = pins[output.name]
        tree = liberty.parse_function(stated.get("function", ""))
        if stray := liberty.function_pins(tree) - set(names):
            raise VerilogError(f"the Liberty function of {cell.name}/{output.name} names {sorted(stray)}, which are no inputs")

        # Data arcs, one plain arc or one arc for each when
        for related in sorted(liberty.function_pins(tree), key=names.index):
            timings = arcs(stated, related, ("combinational",))
            conditions = [condition(cell, output.name, related, timing) for timing in timings]
            plain = [timing for timing, when in zip(timings, conditions) if when is None]
            if not timings or (plain and len(timings) != 1):
                raise VerilogError(f"{cell.name}: Liberty has {len(timings)} arcs from {related} to {output.name}, not one")
            levels = [tuple(truth(when, names)) for when in conditions]
            if not plain and len(set(levels)) != len(levels):
                raise VerilogError(f"{cell.name}: two arcs from {related} to {output.name} have the same when")
            for timing, when in zip(timings, conditions):
                arc = f"{related} to {output.name}"
                rise, fall = (delay(cell, arc, timing, edge, scale, farads) for edge in ("rise", "fall"))
                found.append(SpecifyPath(related, output.name, when, (rise, fall)))

        # Select arcs, an enable and a disable for each pin of three_state
        enable_tree = three_state(cell, stated)
        if enable_tree is None:
            continue
        for related in sorted(liberty.function_pins(enable_tree), key=names.index):
            chosen = {}
            for kind in (ENABLE, DISABLE):
                timings = arcs(stated, related, (kind,))
                if len(timings) != 1:
                    raise VerilogError(f"{cell.name}: Liberty has {len(timings)} {kind} arcs from {related} "
                                       f"to {output.name}, not one")
                chosen[kind] = timings[0]
            when, other = (condition(cell, output.name, related, chosen[kind]) for kind in (ENABLE, DISABLE))
            if truth(when, names) != truth(other, names):
                raise VerilogError(f"{cell.name}: the enable and disable arcs from {related} to {output.name} "
                                   "have different whens")
            delays = {(kind, edge): delay(cell, f"{kind} {related} to {output.name}", chosen[kind], edge, scale, farads)
                      for kind in (ENABLE, DISABLE) for edge in ("rise", "fall")}

            # A disable's rise is 0 to Z and its fall 1 to Z. The outputs
            # 01 and 10 take the enable's delays to 1 and to 0.
            found.append(SpecifyPath(related, output.name, when,
                                     (delays[ENABLE, "rise"],  delays[ENABLE, "fall"],
                                      delays[DISABLE, "rise"], delays[ENABLE, "rise"],
                                      delays[DISABLE, "fall"], delays[ENABLE, "fall"])))
    return found


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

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
    ]
    if cell.three_state:
        lines.append("// A three-state path gives 01, 10, 0z, z1, 1z and z0, where 01 and 10 are z1 and z0.")
    lines += [
        "",
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});",
    ]
    width = max(len(pin.direction) for pin in cell.pins)
    lines += [f"  {pin.direction:<{width}} {pin.name};" for pin in cell.pins]
    lines.append("")

    # Function
    pins = {pin.name: pin for pin in group.all("pin")}
    for output in cell.outputs:
        function = pins[output.name].get("function")
        if not function:
            raise VerilogError(f"the Liberty pin {cell.name}/{output.name} has no function")
        value = expression(liberty.parse_function(function))
        released = three_state(cell, pins[output.name])
        if released is not None:
            value = f"{expression(released)} ? 1'bz : {value}"
        lines.append(f"  assign {output.name} = {value};")
    lines.append("")

    # Specify
    lines.append("  specify")
    lines += [path.line() for path in paths(cell, group, scale, farads)]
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
