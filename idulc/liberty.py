# ----------------------------------------------------------------------------
# liberty.py  Liberty library of one corner from characterisations
# ----------------------------------------------------------------------------
"""Writes the Liberty file of one corner from the characteriser's JSON files,
one for each cell, and reads Liberty back for the Verilog writer.

The library states its supplies in a voltage map and each cell's supply pins
as pg_pin groups, and every signal pin names its related power and ground
pins. Level shifters carry the attributes of usual Liberty practice. An
output's power_down_function holds while its own supply or the supply of
any input of its function is off, since a level-up's output is not defined
while its input side is down.

Usage: python -m idulc.liberty CORNER OUT.lib CHAR.json ...
"""

import json
import math
import re
import sys
from pathlib import Path

from idulc import cells
from idulc.cells import SUPPLIES, CellError
from idulc.invariants import TABLE


class LibertyError(Exception):
    """A characterisation, Liberty file or function that can't be read or written."""


GENERATOR = "idulc.liberty"

UNITS = [
    ("time_unit",               '"1ns"'),
    ("voltage_unit",            '"1V"'),
    ("current_unit",            '"1uA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit",      '"1pW"'),
]
THRESHOLDS = [
    ("input_threshold_pct_rise",      "delay"),
    ("input_threshold_pct_fall",      "delay"),
    ("output_threshold_pct_rise",     "delay"),
    ("output_threshold_pct_fall",     "delay"),
    ("slew_lower_threshold_pct_rise", "slew_lower"),
    ("slew_lower_threshold_pct_fall", "slew_lower"),
    ("slew_upper_threshold_pct_rise", "slew_upper"),
    ("slew_upper_threshold_pct_fall", "slew_upper"),
]
PG_TYPES = {"VDDL": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground", "VBB": "pwell"}
GROUND   = "VSS"
TIMING   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


# ----------------------------------------------------------------------------
# Function expressions
# ----------------------------------------------------------------------------

def parse_function(text):
    """A Liberty function as a tree: a pin name, 0, 1, ("!", a) or (op, a, b)."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|\S", text)[::-1]
    if not tokens:
        raise LibertyError(f"the function {text!r} is empty")

    def peek():
        return tokens[-1] if tokens else ""

    def atom():
        token = tokens.pop() if tokens else ""
        if token == "!":
            return ("!", atom())
        if token == "(":
            value = either()
            if peek() != ")":
                raise LibertyError(f"the function {text!r} has an unclosed (")
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            value = token
        else:
            raise LibertyError(f"the function {text!r} can't be read at {token!r}")
        while peek() == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    tree = either()
    if tokens:
        raise LibertyError(f"the function {text!r} can't be read at {tokens[-1]!r}")
    return tree


def function_pins(tree):
    if isinstance(tree, tuple):
        return set().union(*map(function_pins, tree[1:]))
    return {tree} if isinstance(tree, str) else set()


def evaluate(tree, levels):
    """0 or 1 of TREE at LEVELS {pin: 0 or 1}."""
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[tree[0]]
    if isinstance(tree, str):
        if tree not in levels:
            raise LibertyError(f"the function names {tree}, which has no level")
        return levels[tree]
    return tree


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

class Group:
    """kind (names) { attributes and groups }. A complex attribute's value is a list."""

    def __init__(self, kind, names, parent):
        self.kind, self.names, self.parent = kind, names, parent
        self.attributes, self.groups = {}, []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, attribute, default=None):
        return self.attributes.get(attribute, default)


TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)', re.S)


def parse(text, source="Liberty"):
    """The library group of TEXT."""
    tokens = [token for token in TOKEN.findall(re.sub(r"\\\s*\n", " ", text)) if token]
    root = group = Group("file", [], None)
    at = 0

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    try:
        while at < len(tokens):
            word = tokens[at]
            at += 1
            if word == ";":
                continue
            if word == "}":
                group = group.parent
                if group is None:
                    raise LibertyError("one } too many")
                continue
            if tokens[at] == ":":
                end = at + 1
                while tokens[end] not in (";", "}"):
                    end += 1
                group.attributes[word] = " ".join(unquote(token) for token in tokens[at + 1:end])
                at = end
            elif tokens[at] == "(":
                end = tokens.index(")", at)
                values = [unquote(token) for token in tokens[at + 1:end] if token != ","]
                at = end + 1
                if at < len(tokens) and tokens[at] == "{":
                    group.groups.append(Group(word, values, group))
                    group = group.groups[-1]
                    at += 1
                else:
                    group.attributes[word] = values
            else:
                raise LibertyError(f"unexpected {word[:40]!r} in {group.kind} ({group.name})")
    except (ValueError, IndexError):
        raise LibertyError(f"{source} is cut off") from None
    except LibertyError as error:
        raise LibertyError(f"{source}: {error}") from None
    if group is not root:
        raise LibertyError(f"{source} is cut off")
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source} holds {len(libraries)} library groups, not one")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no such Liberty file: {path}")
    return parse(path.read_text(errors="replace"), str(path))


def numbers(text):
    try:
        return [float(word) for word in re.split(r"[\s,]+", " ".join(text) if isinstance(text, list) else text) if word]
    except ValueError:
        raise LibertyError(f"{text!r} is not made of numbers") from None


def entry(table, slew, load):
    """The value of a two-axis TABLE group at index SLEW and LOAD, which must be points of its index."""
    library = table
    while library.kind != "library":
        library = library.parent
    templates = [group for group in library.groups if group.kind.endswith("template") and group.name == table.name]
    if not templates:
        raise LibertyError(f"{table.kind} names the template {table.name}, which the library lacks")
    template = templates[0]
    axes = {}
    for at in (1, 2):
        variable = template.get(f"variable_{at}")
        index = table.get(f"index_{at}") or template.get(f"index_{at}")
        if variable is None or index is None:
            raise LibertyError(f"{table.kind} has no index_{at}")
        axes[variable] = (at, numbers(index))
    slews = next((axis for name, axis in axes.items() if name in ("input_net_transition", "input_transition_time")), None)
    loads = axes.get("total_output_net_capacitance")
    if slews is None or loads is None:
        raise LibertyError(f"{table.kind} is not indexed by input slew and output load")
    position = {}
    for (at, index), wanted, what in ((slews, slew, "slew"), (loads, load, "load")):
        hits = [k for k, value in enumerate(index) if abs(value - wanted) <= 1e-9 * max(1.0, abs(wanted))]
        if not hits:
            raise LibertyError(f"{table.kind}: the {what} {wanted:g} is not a point of its index {index}")
        position[at] = hits[0]
    rows = [numbers(row) for row in table.get("values", [])]
    width = len(axes_of(axes, 2))
    if len(rows) != len(axes_of(axes, 1)) or any(len(row) != width for row in rows):
        raise LibertyError(f"{table.kind}: its values don't fill its index")
    return rows[position[1]][position[2]]


def axes_of(axes, at):
    return next(index for place, index in axes.values() if place == at)


# ----------------------------------------------------------------------------
# Characterisation files
# ----------------------------------------------------------------------------

def need(document, source, *keys):
    """document[keys[0]][keys[1]]..., or a LibertyError naming what is missing."""
    value = document
    for key in keys:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise LibertyError(f"{source} has no {'.'.join(map(str, keys))}") from None
    return value


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no such characterisation: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not JSON ({error})") from None


def _grid(document, source, table, unit):
    """(slews, loads, rows) of a table, checked for shape."""
    slews = need(document, source, *table, "index_1_input_slew_ns")
    loads = need(document, source, *table, "index_2_load_pF")
    rows  = need(document, source, *table, f"values_{unit}")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{source}: {'.'.join(map(str, table))} does not fill its index")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for row in rows for value in row):
        raise LibertyError(f"{source}: {'.'.join(map(str, table))} holds a value that is no finite number")
    return tuple(slews), tuple(loads), rows


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def _list(values):
    return '"' + ", ".join(map(_number, values)) + '"'


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, key, value):
        self.line(f"{key} : {value} ;")

    def table(self, kind, template, slews, loads, rows):
        self.open(f"{kind} ({template})")
        self.line(f"index_1 ({_list(slews)}) ;")
        self.line(f"index_2 ({_list(loads)}) ;")
        self.line("values ( \\")
        for at, row in enumerate(rows):
            self.line(f"  {_list(row)}{',' if at < len(rows) - 1 else ''} \\")
        self.line(") ;")
        self.close()


def power_down(cell, output):
    """The power_down_function of OUTPUT, true while its own supply or an input side is off."""
    tree = parse_function(cell.function[output.name])
    domains = [output.domain] + sorted({cell.pin(name).domain for name in function_pins(tree)} - {output.domain})
    return " + ".join([*(f"!{domain}" for domain in domains), GROUND])


def shifted(cell):
    """The data inputs of a level shifter: those in the function of an output on another supply."""
    return {name for output in cell.outputs for name in function_pins(parse_function(cell.function[output.name]))
            if cell.pin(name).domain != output.domain}


def voltage_ranges(cell):
    """(input range, output range) of a level shifter over every sign-off corner."""
    every = cells.corners()
    sides = []
    for pins in (cell.inputs, cell.outputs):
        domains = {pin.domain for pin in pins}
        if len(domains) != 1 and cell.shifter != "HL_LH":
            raise LibertyError(f"{cell.name} is a level shifter with {'inputs' if pins is cell.inputs else 'outputs'} "
                               f"on {sorted(domains)}, and one side is one supply")
        volts = [corner.volts(domain) for corner in every for domain in domains]
        sides.append(f"({_number(min(volts))}, {_number(max(volts))})")
    return sides


def write_cell(out, document, source, templates):
    name = need(document, source, "cell")
    try:
        cell = cells.cell(name)
    except CellError as error:
        raise LibertyError(f"{source}: {error}") from None
    pins    = need(document, source, "pins")
    arcs    = need(document, source, "arcs")
    leakage = need(document, source, "leakage")

    out.open(f"cell ({cell.name})")
    out.attribute("area", _number(float(TABLE.pitch * TABLE.height)))
    out.attribute("cell_leakage_power", _number(need(document, source, "cell_leakage_pW")))
    if cell.shifter:
        inputs, outputs = voltage_ranges(cell)
        out.attribute("is_level_shifter", "true")
        out.attribute("level_shifter_type", cell.shifter)
        out.line(f"input_voltage_range {inputs} ;")
        out.line(f"output_voltage_range {outputs} ;")

    # Supply pins
    for supply in SUPPLIES:
        out.open(f"pg_pin ({supply})")
        out.attribute("voltage_name", supply)
        out.attribute("pg_type", PG_TYPES[supply])
        out.close()

    # Leakage in each input state
    for at in range(len(leakage)):
        power = need(leakage, source, at, "power_pW")
        if "total" not in power or not any(supply in power for supply in SUPPLIES):
            raise LibertyError(f"{source}: leakage state {at} has no power of a supply")
        for supply in SUPPLIES:
            if supply in power:
                out.open("leakage_power ()")
                out.attribute("when", f'"{need(leakage, source, at, "when")}"')
                out.attribute("related_pg_pin", supply)
                out.attribute("value", _number(power[supply]))
                out.close()

    # Signal pins
    for pin in cell.pins:
        stated = need(pins, source, pin.name)
        if (need(stated, source, "direction"), need(stated, source, "supply")) != (pin.direction, pin.domain):
            raise LibertyError(f"{source}: the pin {pin.name} is {stated['direction']} on {stated['supply']}, "
                               f"and the cell table has {pin.direction} on {pin.domain}")
        out.open(f"pin ({pin.name})")
        out.attribute("direction", pin.direction)
        out.attribute("related_power_pin", pin.domain)
        out.attribute("related_ground_pin", GROUND)
        if pin.direction == "input":
            if cell.shifter:
                if pin.name in shifted(cell):
                    out.attribute("level_shifter_data_pin", "true")
                out.attribute("input_signal_level", pin.domain)
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                out.attribute(key, _number(need(stated, f"{source} pin {pin.name}", f"{key}_pF")))
        else:
            out.attribute("function", f'"{cell.function[pin.name]}"')
            if pin.name in cell.three_state:
                out.attribute("three_state", f'"{cell.three_state[pin.name]}"')
                for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    out.attribute(key, _number(need(stated, f"{source} pin {pin.name}", f"{key}_pF")))
            out.attribute("power_down_function", f'"{power_down(cell, pin)}"')
            out.attribute("max_capacitance", _number(need(stated, f"{source} pin {pin.name}", "max_capacitance_pF")))
            for at, arc in enumerate(arcs):
                if need(arcs, source, at, "pin") != pin.name:
                    continue
                write_arc(out, arc, f"{source} arc {at}", pin, cell, templates)
        out.close()
    out.close()


TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


def timing_type(arc, source):
    """The timing type of ARC, combinational where it names none."""
    kind = arc.get("timing_type", "combinational")
    if kind not in TIMING_TYPES:
        raise LibertyError(f"{source}: the timing type {kind!r} is none of {', '.join(TIMING_TYPES)}")
    return kind


def energy(arc, source, edge):
    """{supply: table} of ARC's energy on EDGE. A three-state arc carries none."""
    return need(arc, source, edge) if timing_type(arc, source) == "combinational" else {}


def write_arc(out, arc, source, pin, cell, templates):
    related = need(arc, source, "related_pin")
    when = arc.get("when", "")
    if when:
        try:
            strangers = function_pins(parse_function(when)) - {one.name for one in cell.inputs}
        except LibertyError as error:
            raise LibertyError(f"{source}: the condition is garbled ({error})") from None
        if strangers:
            raise LibertyError(f"{source}: the condition {when!r} names {sorted(strangers)}, which are no inputs of {cell.name}")
    out.open("timing ()")
    out.attribute("related_pin", f'"{related}"')
    out.attribute("timing_sense", need(arc, source, "timing_sense"))
    out.attribute("timing_type", timing_type(arc, source))
    if when:
        out.attribute("when", f'"{when}"')
    for kind in TIMING:
        slews, loads, rows = _grid(arc, source, (f"{kind}_ns",), "ns")
        out.table(kind, templates[("delay", slews, loads)], slews, loads, rows)
    out.close()

    # One internal_power group for each supply. A three-state arc has none.
    if timing_type(arc, source) != "combinational":
        return
    rises, falls = energy(arc, source, "rise_energy_pJ"), energy(arc, source, "fall_energy_pJ")
    if set(rises) != set(falls) or not rises:
        raise LibertyError(f"{source}: the rise and fall energy tables name different supplies")
    for supply in SUPPLIES:
        if supply not in rises:
            continue
        out.open("internal_power ()")
        out.attribute("related_pin", f'"{related}"')
        if when:
            out.attribute("when", f'"{when}"')
        out.attribute("related_pg_pin", supply)
        for kind, edge in (("rise_power", "rise_energy_pJ"), ("fall_power", "fall_energy_pJ")):
            slews, loads, rows = _grid(arc, source, (edge, supply), "pJ")
            out.table(kind, templates[("energy", slews, loads)], slews, loads, rows)
        out.close()


def templates_of(documents):
    """{(kind, slews, loads): template name} of every table in DOCUMENTS."""
    found = {}
    for source, document in documents:
        for at, arc in enumerate(need(document, source, "arcs")):
            where = f"{source} arc {at}"
            for kind in TIMING:
                slews, loads, _ = _grid(arc, where, (f"{kind}_ns",), "ns")
                found.setdefault(("delay", slews, loads), None)
            for edge in ("rise_energy_pJ", "fall_energy_pJ"):
                for supply in energy(arc, where, edge):
                    slews, loads, _ = _grid(arc, where, (edge, supply), "pJ")
                    found.setdefault(("energy", slews, loads), None)
    named, counts = {}, {}
    for kind, slews, loads in found:
        stem = f"{kind}_{len(slews)}x{len(loads)}"
        counts[stem] = counts.get(stem, 0) + 1
        named[(kind, slews, loads)] = stem if counts[stem] == 1 else f"{stem}_{counts[stem]}"
    return named


def library(corner_name, paths):
    """The Liberty text of CORNER_NAME from the characterisation files PATHS."""
    try:
        corner = cells.corner(corner_name)
    except CellError as error:
        raise LibertyError(str(error)) from None
    if not paths:
        raise LibertyError("no characterisation given")
    documents = [(str(path), load(path)) for path in paths]

    # Each file must be of this corner, with the library's thresholds.
    thresholds = None
    for source, document in documents:
        if need(document, source, "corner", "name") != corner.name:
            raise LibertyError(f"{source} is of corner {document['corner']['name']}, not {corner.name}")
        volts = need(document, source, "corner", "supplies_V")
        for supply in SUPPLIES:
            if abs(need(volts, source, supply) - corner.volts(supply)) > 1e-9:
                raise LibertyError(f"{source} has {supply} at {volts[supply]} V, and {corner.name} at {corner.volts(supply)} V")
        if need(document, source, "driver") != "straight ramp":
            raise LibertyError(f"{source} was driven by {document['driver']}, and Liberty states a straight ramp")
        found = need(document, source, "thresholds_pct")
        if thresholds not in (None, found):
            raise LibertyError(f"{source} has other thresholds than {documents[0][0]}")
        thresholds = found
    names = [need(document, source, "cell") for source, document in documents]
    if len(set(names)) != len(names):
        raise LibertyError("a cell is given twice")

    templates = templates_of(documents)
    name = f"idulc_{corner.name}"
    out = Writer()
    out.line("/*")
    out.line(f" * {name}.lib  Liberty of the idulc library at {corner.name}")
    out.line(f" * Generated by {GENERATOR} from the characterisations below. Do not edit.")
    for source, document in documents:
        out.line(f" *   cell {need(document, source, 'cell')}: {source}, from {need(document, source, 'netlist')} "
                 f"(sha256 {need(document, source, 'netlist_sha256')[:16]})")
    out.line(" */")
    out.open(f"library ({name})")

    # Units, thresholds and conditions
    out.line("technology (cmos) ;")
    out.attribute("delay_model", "table_lookup")
    for key, value in UNITS:
        out.attribute(key, value)
    out.line("capacitive_load_unit (1, pf) ;")
    for key, name_of in THRESHOLDS:
        out.attribute(key, _number(need(thresholds, "the characterisations", name_of)))
    out.attribute("slew_derate_from_library", "1")
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", _number(corner.temp))
    out.attribute("nom_voltage", _number(corner.vddl))
    for supply in SUPPLIES:
        out.line(f"voltage_map ({supply}, {_number(corner.volts(supply))}) ;")
    out.open(f"operating_conditions ({corner.name})")
    out.attribute("process", "1")
    out.attribute("temperature", _number(corner.temp))
    out.attribute("voltage", _number(corner.vddl))
    out.close()
    out.attribute("default_operating_conditions", corner.name)

    # Templates
    for (kind, slews, loads), template in templates.items():
        out.open(f"{'lu_table_template' if kind == 'delay' else 'power_lut_template'} ({template})")
        out.attribute("variable_1", "input_net_transition" if kind == "delay" else "input_transition_time")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f"index_1 ({_list(slews)}) ;")
        out.line(f"index_2 ({_list(loads)}) ;")
        out.close()

    # Cells
    for source, document in sorted(documents, key=lambda pair: pair[1]["cell"]):
        write_cell(out, document, source, templates)
    out.close()
    return "\n".join(out.lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 3:
        print("usage: python -m idulc.liberty CORNER OUT.lib CHAR.json ...", file=sys.stderr)
        return 2
    corner, out, paths = arguments[0], Path(arguments[1]), arguments[2:]
    try:
        text = library(corner, paths)
        parse(text, str(out))
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
