# ----------------------------------------------------------------------------
# characterise.py  Timing, energy, leakage and pin capacitance in ngspice
# ----------------------------------------------------------------------------
"""Characterises one cell at one corner on its extracted netlist.

Each arc is one ngspice run. It holds one copy of the cell for every point
of the table grid (architecture, section 5.2), each with its own input ramp,
load and supply sources. Every copy's input rises and then falls in one
transient, so that the models load once. Delays run from 50 % of the input
pin's own swing to 50 % of the output pin's own swing, and slews from 20 %
to 80 % of the output's swing. The input is a straight ramp whose 20 % to 80 %
time is the table's input slew.

The energy of an edge is taken as signoff takes it. It is the charge of
each supply over the edge's window, less the supply's standing current over
that window, times its voltage. The output's rising table is less the load's
C V^2, which its supply delivers on that edge. Pin capacitance is the related
input's charge over its swing, taken the same way. Leakage is the power of
every supply at the DC operating point of each input state, in a run of its
own.

Usage: python -m idulc.characterise CELL CORNER NETLIST OUT.json
"""

import concurrent.futures
import hashlib
import itertools
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from idulc import cells, liberty, spice
from idulc.cells import SUPPLIES, CellError
from idulc.liberty import LibertyError
from idulc.spice import SpiceError


class CharacteriseError(Exception):
    """A cell, netlist or ngspice run that gives no complete characterisation."""


# ----------------------------------------------------------------------------
# Grid, thresholds and timeline
# ----------------------------------------------------------------------------

SLEWS_NS         = (0.02, 0.06, 0.15, 0.4, 1.0)
LOADS_PF         = (0.01, 0.045, 0.09, 0.2, 0.5, 1.0)
MIDDLE_SLEW_NS   = 0.15
MIDDLE_LOAD_PF   = 0.045

DELAY_SHARE      = 0.5
SLEW_LOWER       = 0.2
SLEW_UPPER       = 0.8

# Each edge has a window of 10 ns and 100 ns more for each pF of the heaviest
# load, which lets a 1 pF edge at the slow corner settle. The output must end
# each window within a thousandth of its swing from its rail, else the run
# fails, so a window too short never passes unseen.
LEAD_NS          = 0.5
WINDOW_NS        = 10.0
WINDOW_NS_PER_PF = 100.0
STEPS_PER_WINDOW = 50
SETTLED_SHARE    = 1e-3

# Pin capacitance is taken at the lightest load, as signoff takes it.
CAPACITANCE_LOAD = 0

# ngspice's default truncation tolerance gives 20-80 % slews up to 8 % off at
# 10 fF with a coarse largest step. signoff's own value of 0.15 keeps them
# within 0.5 % of a 1 ps step, so the same options are used here.
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

NANO, PICO = 1e-9, 1e-12


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str              # positive_unate or negative_unate
    side: tuple             # (input, level) of every other input, held

    @property
    def name(self):
        return f"{self.related}-{self.pin}"

    def output_edge(self, input_edge):
        """rise or fall of the output when the related input makes INPUT_EDGE."""
        if self.sense == "positive_unate":
            return input_edge
        return {"rise": "fall", "fall": "rise"}[input_edge]


def arcs(cell):
    """The arcs of CELL from its function, each with the one side state that sensitises it."""
    names, found = [pin.name for pin in cell.inputs], []
    for output in cell.outputs:
        if output.name not in cell.function:
            raise CharacteriseError(f"{cell.name}: the cell table gives no function for {output.name}")
        try:
            tree = liberty.parse_function(cell.function[output.name])
            stray = liberty.function_pins(tree) - set(names)
            if stray:
                raise CharacteriseError(f"{cell.name}: the function of {output.name} names {sorted(stray)}, which are no inputs")
            for related in names:
                others, sides, follows = [name for name in names if name != related], [], set()
                for levels in itertools.product((0, 1), repeat=len(others)):
                    state = dict(zip(others, levels))
                    low  = liberty.evaluate(tree, state | {related: 0})
                    high = liberty.evaluate(tree, state | {related: 1})
                    if low != high:
                        sides.append(tuple(state.items()))
                        follows.add(high == 1)
                if not sides:
                    continue
                if len(sides) > 1:
                    raise CharacteriseError(f"{cell.name}: {related} to {output.name} has {len(sides)} side states, "
                                            "and only an arc with one is characterised")
                sense = "positive_unate" if follows == {True} else "negative_unate"
                found.append(Arc(related, output.name, sense, sides[0]))
        except LibertyError as error:
            raise CharacteriseError(f"{cell.name}: {error}") from None
    if not found:
        raise CharacteriseError(f"{cell.name} has no arc to characterise")
    return found


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def ports(cell, netlist):
    """The port order of CELL's .subckt in NETLIST, checked against the cell table."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"no such netlist: {path}")
    text = path.read_text(errors="replace").replace("\n+", " ")
    line = re.search(rf"^\s*\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.I | re.M)
    if line is None:
        raise CharacteriseError(f"{path} has no .subckt {cell.name}")
    found = [word for word in line.group(1).split() if "=" not in word]
    wanted = [pin.name for pin in cell.pins] + list(SUPPLIES)
    if sorted(name.upper() for name in found) != sorted(wanted):
        raise CharacteriseError(f"{path}: the ports of {cell.name} are {found}, and the cell table has {wanted}")
    return found


def digest(netlist):
    return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()


# ----------------------------------------------------------------------------
# Arc run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timeline:
    rise: float             # start of every copy's rising input ramp, s
    fall: float             # start of every falling ramp and end of the first window
    end: float              # end of the second window
    step: float             # largest time step

    @classmethod
    def of(cls, loads):
        window = (WINDOW_NS + WINDOW_NS_PER_PF * max(loads)) * NANO
        rise = LEAD_NS * NANO
        return cls(rise, rise + window, rise + 2 * window, window / STEPS_PER_WINDOW)

    def window(self, input_edge):
        return (self.rise, self.fall) if input_edge == "rise" else (self.fall, self.end)


def ramp(slew_ns):
    """Length of the straight ramp whose 20-80 % time is SLEW_NS, in s."""
    return slew_ns * NANO / (SLEW_UPPER - SLEW_LOWER)


def tag(slew_at, load_at):
    return f"s{slew_at}l{load_at}"


def powered(corner):
    """The supplies at a voltage other than 0 V, whose energy is counted."""
    return [supply for supply in SUPPLIES if corner.volts(supply) != 0]


def _node(name, label):
    return f"{name.lower()}_{label}"


def arc_deck(cell, arc, corner, order, slews=SLEWS_NS, loads=LOADS_PF):
    """ngspice deck of one arc over the whole grid. ORDER is the netlist's port order."""
    timeline = Timeline.of(loads)
    related  = cell.pin(arc.related)
    output   = cell.pin(arc.pin)
    high_in  = corner.volts(related.domain)
    high_out = corner.volts(output.domain)
    lines    = [f"* {cell.name} arc {arc.name} at {corner.name}", OPTIONS]
    measures = []

    for (slew_at, slew), (load_at, load) in itertools.product(enumerate(slews), enumerate(loads)):
        label = tag(slew_at, load_at)
        node  = {name: _node(name, label) for name in order}
        length = ramp(slew)

        # Copy, supplies, inputs and load
        lines.append(f"x_{label} {' '.join(node[name] for name in order)} {cell.name}")
        lines += [f"v{node[supply]} {node[supply]} 0 {corner.volts(supply):g}" for supply in SUPPLIES]
        for name, level in arc.side:
            lines.append(f"v{node[name]} {node[name]} 0 {level * corner.volts(cell.pin(name).domain):g}")
        points = [(0, 0), (timeline.rise, 0), (timeline.rise + length, high_in),
                  (timeline.fall, high_in), (timeline.fall + length, 0)]
        lines.append(f"v{node[arc.related]} {node[arc.related]} 0 pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")")
        lines.append(f"c{node[arc.pin]} {node[arc.pin]} 0 {load * PICO:.6e}")

        # Delay and slew
        for input_edge in ("rise", "fall"):
            edge, start = arc.output_edge(input_edge), timeline.window(input_edge)[0]
            first, last = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
            measures.append(f".meas tran cell_{edge}_{label} trig v({node[arc.related]}) val={DELAY_SHARE * high_in:g} {input_edge}=1 td={start:.6e} "
                            f"targ v({node[arc.pin]}) val={DELAY_SHARE * high_out:g} {edge}=1 td={start:.6e}")
            measures.append(f".meas tran {edge}_transition_{label} trig v({node[arc.pin]}) val={first * high_out:g} {edge}=1 td={start:.6e} "
                            f"targ v({node[arc.pin]}) val={last * high_out:g} {edge}=1 td={start:.6e}")

        # Charge, standing current and end level of each window
        for input_edge in ("rise", "fall"):
            edge, (start, end) = arc.output_edge(input_edge), timeline.window(input_edge)
            for name in [*(supply for supply in powered(corner)), arc.related]:
                measures.append(f".meas tran q_{name.lower()}_{edge}_{label} integ i(v{node[name]}) from={start:.6e} to={end:.6e}")
                measures.append(f".meas tran i_{name.lower()}_{edge}_{label} find i(v{node[name]}) at={end:.6e}")
            measures.append(f".meas tran v_{arc.pin.lower()}_{edge}_{label} find v({node[arc.pin]}) at={end:.6e}")

    # The run goes one step past the last window, so that a figure at its end is inside the run.
    lines.append(f".tran {timeline.step / 10:.6e} {timeline.end + timeline.step:.6e} 0 {timeline.step:.6e}")
    return "\n".join(lines + measures) + "\n", timeline


def arc_names(cell, arc, corner, slews=SLEWS_NS, loads=LOADS_PF):
    """Every figure that the arc run must print."""
    names = []
    for label in (tag(i, j) for i, j in itertools.product(range(len(slews)), range(len(loads)))):
        for edge in ("rise", "fall"):
            names += [f"cell_{edge}_{label}", f"{edge}_transition_{label}", f"v_{arc.pin.lower()}_{edge}_{label}"]
            names += [f"{kind}_{name.lower()}_{edge}_{label}" for name in [*powered(corner), arc.related] for kind in ("q", "i")]
    return names


def _table(rows, slews, loads, unit):
    return {"index_1_input_slew_ns": list(slews), "index_2_load_pF": list(loads), f"values_{unit}": rows}


def _figure(value):
    return float(f"{value:.6g}")


def arc_tables(text, cell, arc, corner, timeline, slews=SLEWS_NS, loads=LOADS_PF):
    """The arc's tables from the ngspice output TEXT. A missing, failed or unsettled figure raises."""
    try:
        found = spice.figures(text, arc_names(cell, arc, corner, slews, loads), corner.temp)
    except SpiceError as error:
        raise CharacteriseError(f"{cell.name} {arc.name} at {corner.name}: {error}") from None
    high_in  = corner.volts(cell.pin(arc.related).domain)
    high_out = corner.volts(cell.pin(arc.pin).domain)
    grid     = list(itertools.product(range(len(slews)), range(len(loads))))
    tables   = {}

    def rows(value):
        return [[_figure(value(i, j)) for j in range(len(loads))] for i in range(len(slews))]

    def delivered(name, edge, label, length):
        """Charge that the source gave over the window, less its standing current."""
        return -(found[f"q_{name.lower()}_{edge}_{label}"] - found[f"i_{name.lower()}_{edge}_{label}"] * length)

    # Every output must have settled at its rail by the end of each window.
    for (i, j), input_edge in itertools.product(grid, ("rise", "fall")):
        edge, label = arc.output_edge(input_edge), tag(i, j)
        rail = high_out if edge == "rise" else 0.0
        level = found[f"v_{arc.pin.lower()}_{edge}_{label}"]
        if abs(level - rail) > SETTLED_SHARE * high_out:
            raise CharacteriseError(f"{cell.name} {arc.name} at {corner.name}, slew {slews[i]} ns, load {loads[j]} pF: "
                                    f"{arc.pin} is {level:.4g} V at the end of its {edge} window, not settled at {rail:g} V")

    # Delay and slew
    for edge in ("rise", "fall"):
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            values = rows(lambda i, j: found[f"{kind}_{tag(i, j)}"] / NANO)
            if kind.endswith("transition") and min(map(min, values)) <= 0:
                raise CharacteriseError(f"{cell.name} {arc.name} at {corner.name}: a {edge} slew of zero or less")
            tables[f"{kind}_ns"] = _table(values, slews, loads, "ns")

    # Internal energy from each supply
    for input_edge in ("rise", "fall"):
        edge = arc.output_edge(input_edge)
        start, end = timeline.window(input_edge)
        energy = {}
        for supply in powered(corner):
            volts = corner.volts(supply)

            def joules(i, j, supply=supply, volts=volts):
                value = volts * delivered(supply, edge, tag(i, j), end - start)
                if edge == "rise" and supply == cell.pin(arc.pin).domain:
                    value -= loads[j] * PICO * high_out ** 2
                return value / PICO

            energy[supply] = _table(rows(joules), slews, loads, "pJ")
        tables[f"{edge}_energy_pJ"] = energy

    # Charge over swing of the related input
    capacitance = {}
    for input_edge in ("rise", "fall"):
        edge = arc.output_edge(input_edge)
        start, end = timeline.window(input_edge)
        values = rows(lambda i, j: abs(delivered(arc.related, edge, tag(i, j), end - start)) / high_in / PICO)
        capacitance[input_edge] = _table(values, slews, loads, "pF")
    tables["input_capacitance_pF"] = capacitance
    return tables


# ----------------------------------------------------------------------------
# Leakage run
# ----------------------------------------------------------------------------

def states(cell):
    """Every input vector, as {input: level}."""
    names = [pin.name for pin in cell.inputs]
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def when(state):
    """The Liberty condition of an input state."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def leakage_deck(cell, corner, order):
    lines, prints = [f"* {cell.name} leakage at {corner.name}"], []
    for at, state in enumerate(states(cell)):
        label = f"v{at}"
        node  = {name: _node(name, label) for name in order}
        lines.append(f"x_{label} {' '.join(node[name] for name in order)} {cell.name}")
        lines += [f"v{node[supply]} {node[supply]} 0 {corner.volts(supply):g}" for supply in SUPPLIES]
        lines += [f"v{node[name]} {node[name]} 0 {level * corner.volts(cell.pin(name).domain):g}" for name, level in state.items()]
        for supply in powered(corner):
            prints.append(f"let p_{supply.lower()}_{label} = -{corner.volts(supply):g} * i(v{node[supply]})")
        prints += [f"let v_{pin.name.lower()}_{label} = v({node[pin.name]})" for pin in cell.outputs]
    names = [line.split()[1] for line in prints]
    lines += [".control", "op", *prints, f"print {' '.join(names)}", ".endc"]
    return "\n".join(lines) + "\n"


def leakage_table(text, cell, corner):
    """[{when, inputs, power_pW per supply and in total}] from the ngspice output TEXT."""
    names = [f"p_{supply.lower()}_v{at}" for at in range(len(states(cell))) for supply in powered(corner)]
    names += [f"v_{pin.name.lower()}_v{at}" for at in range(len(states(cell))) for pin in cell.outputs]
    try:
        found = spice.figures(text, names, corner.temp)
    except SpiceError as error:
        raise CharacteriseError(f"{cell.name} leakage at {corner.name}: {error}") from None
    table = []
    for at, state in enumerate(states(cell)):

        # Each output must hold the level of its function, within 10 % of its swing.
        for pin in cell.outputs:
            try:
                level = liberty.evaluate(liberty.parse_function(cell.function[pin.name]), state)
            except LibertyError as error:
                raise CharacteriseError(f"{cell.name}: {error}") from None
            volts, high = found[f"v_{pin.name.lower()}_v{at}"], corner.volts(pin.domain)
            if abs(volts - level * high) > 0.1 * high:
                raise CharacteriseError(f"{cell.name} at {corner.name}, {when(state)}: {pin.name} is {volts:.4g} V, "
                                        f"and its function gives {level}")

        power = {supply: _figure(found[f"p_{supply.lower()}_v{at}"] / PICO) for supply in powered(corner)}
        power["total"] = _figure(sum(power.values()))
        table.append({"when": when(state), "inputs": state, "power_pW": power})
    return table


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def workers(runs):
    """Threads for RUNS ngspice runs. make already runs the corners side by side, one job each."""
    share = max(1, (os.cpu_count() or 1) // len(cells.corners()))
    return max(1, min(runs, share))


def _run(deck, corner, netlist, folder):
    try:
        return spice.run(spice.compose(corner, deck, [netlist], title=folder.name), folder)
    except SpiceError as error:
        raise CharacteriseError(f"{folder.name} at {corner.name}: {error}") from None


def characterise(cell_name, corner_name, netlist, work, slews=SLEWS_NS, loads=LOADS_PF):
    """The characterisation of a cell at a corner, as the JSON document's dict."""
    try:
        cell, corner = cells.cell(cell_name), cells.corner(corner_name)
    except CellError as error:
        raise CharacteriseError(str(error)) from None
    order, every = ports(cell, netlist), arcs(cell)
    work = Path(work)

    # Runs, one folder each
    jobs = {}
    for arc in every:
        deck, timeline = arc_deck(cell, arc, corner, order, slews, loads)
        jobs[arc.name] = (deck, timeline)
    jobs["leakage"] = (leakage_deck(cell, corner, order), None)
    with concurrent.futures.ThreadPoolExecutor(workers(len(jobs))) as pool:
        running = {name: pool.submit(_run, deck, corner, netlist, work / name) for name, (deck, _) in jobs.items()}
        texts = {name: future.result() for name, future in running.items()}

    # Tables
    timing = []
    for arc in every:
        tables = arc_tables(texts[arc.name], cell, arc, corner, jobs[arc.name][1], slews, loads)
        timing.append({"related_pin": arc.related, "pin": arc.pin, "timing_sense": arc.sense,
                       "side_inputs": dict(arc.side), **tables})
    leakage = leakage_table(texts["leakage"], cell, corner)

    # Pins
    pins = {}
    for pin in cell.pins:
        entry = {"direction": pin.direction, "supply": pin.domain, "swing_V": corner.volts(pin.domain)}
        if pin.direction == "input":
            entry |= input_capacitance(cell, pin, timing, loads)
        else:
            entry |= {"function": cell.function[pin.name], "max_capacitance_pF": max(loads)}
        pins[pin.name] = entry

    return {
        "generated_by":      "idulc.characterise",
        "netlist":           str(netlist),
        "netlist_sha256":    digest(netlist),
        "cell":              cell.name,
        "shifter":           cell.shifter,
        "corner":            {"name": corner.name, "process": corner.process, "temperature_C": corner.temp,
                              "supplies_V": {supply: corner.volts(supply) for supply in SUPPLIES}},
        "thresholds_pct":    {"delay": DELAY_SHARE * 100, "slew_lower": SLEW_LOWER * 100, "slew_upper": SLEW_UPPER * 100},
        "driver":            "straight ramp",
        "pins":              pins,
        "arcs":              timing,
        "leakage":           leakage,
        "cell_leakage_pW":   _figure(sum(state["power_pW"]["total"] for state in leakage) / len(leakage)),
    }


def input_capacitance(cell, pin, timing, loads):
    """The pin's rise and fall capacitance, as charge over swing at the lightest load.

    signoff measures it at its own quick slew and the lightest load of the
    tables. The charge hardly moves with the slew, so the mean over the slews
    stands for any of them.
    """
    found = {}
    for entry in timing:
        if entry["related_pin"] != pin.name:
            continue
        for edge in ("rise", "fall"):
            rows = entry["input_capacitance_pF"][edge]["values_pF"]
            found.setdefault(edge, []).extend(row[CAPACITANCE_LOAD] for row in rows)
    if not found:
        raise CharacteriseError(f"{cell.name}: the input {pin.name} is in no arc, so its capacitance is not measured")
    rise, fall = (sum(found[edge]) / len(found[edge]) for edge in ("rise", "fall"))
    return {"rise_capacitance_pF": _figure(rise), "fall_capacitance_pF": _figure(fall),
            "capacitance_pF": _figure((rise + fall) / 2)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def dump(document):
    """JSON text with each row of numbers on one line."""
    text = json.dumps(document, indent=1, allow_nan=False)
    row = re.compile(r"\[\s*([-+\d.eE]+(?:,\s*[-+\d.eE]+)*)\s*\]")
    return row.sub(lambda found: "[" + ", ".join(word.strip() for word in found[1].split(",")) + "]", text) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print("usage: python -m idulc.characterise CELL CORNER NETLIST OUT.json", file=sys.stderr)
        return 2
    cell, corner, netlist, out = arguments
    out = Path(out)
    work = out.parent.parent / "work" / corner / cell
    try:
        document = characterise(cell, corner, netlist, work)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(document))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
