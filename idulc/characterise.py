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

Usage: python -m idulc.characterise CELL CORNER NETLIST OUT.json [--reuse RECORD.json]
"""

import concurrent.futures
import hashlib
import itertools
import json
import os
import re
import subprocess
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
SELECT_SLEWS_NS  = (0.02, 0.15, 1.0)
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
CAPACITANCE_LOAD    = 0
CAPACITANCE_LOAD_PF = 0.01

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
    when: str = ""          # Liberty condition of the side inputs that sensitise the arc
    kind: str = "combinational"     # or three_state, an enable and a disable arc together

    @property
    def name(self):
        return f"{self.related}-{self.pin}"

    def output_edge(self, input_edge):
        """rise or fall of the output when the related input makes INPUT_EDGE."""
        if self.sense == "positive_unate":
            return input_edge
        return {"rise": "fall", "fall": "rise"}[input_edge]

    @property
    def enabling_edge(self):
        """The related input's edge that enables a three-state output."""
        return "rise" if self.sense == "positive_unate" else "fall"


def _cube(cell, output, related, sides, others):
    """(when, held side) of the side states SIDES, which must be every state of some inputs with the rest fixed."""
    fixed = [name for name in others if len({state[name] for state in sides}) == 1]
    free  = [name for name in others if name not in fixed]
    if len(sides) != 2 ** len(free):
        raise CharacteriseError(f"{cell.name}: {related} to {output} has {len(sides)} side states that no one "
                                "condition covers, and only an arc with one condition is characterised")
    when = " & ".join(name if sides[0][name] else f"!{name}" for name in fixed)
    held = tuple((name, sides[0][name] if name in fixed else 0) for name in others)
    return when, held


def arcs(cell):
    """The arcs of CELL from its function and three-state condition.

    Each arc holds its free side inputs low and names the fixed ones in its
    when. A three-state output's enable and disable arcs from one input are
    one arc of kind three_state, whose run sets the data inputs both ways.
    """
    names, found = [pin.name for pin in cell.inputs], []
    for output in cell.outputs:
        if output.name not in cell.function:
            raise CharacteriseError(f"{cell.name}: the cell table gives no function for {output.name}")
        try:
            tree = liberty.parse_function(cell.function[output.name])
            off  = liberty.parse_function(cell.three_state.get(output.name, "0"))
            stray = (liberty.function_pins(tree) | liberty.function_pins(off)) - set(names)
            if stray:
                raise CharacteriseError(f"{cell.name}: the function of {output.name} names {sorted(stray)}, which are no inputs")

            # Data arcs, where the output is driven
            for related in names:
                others = [name for name in names if name != related]
                sides, follows = [], set()
                for levels in itertools.product((0, 1), repeat=len(others)):
                    state = dict(zip(others, levels))
                    low, high = state | {related: 0}, state | {related: 1}
                    if liberty.evaluate(off, low) or liberty.evaluate(off, high):
                        continue
                    if liberty.evaluate(tree, low) != liberty.evaluate(tree, high):
                        sides.append(state)
                        follows.add(liberty.evaluate(tree, high) == 1)
                if not sides:
                    continue
                if len(follows) > 1:
                    raise CharacteriseError(f"{cell.name}: {related} to {output.name} has {len(sides)} side states of "
                                            "both senses, and only a unate arc is characterised")
                when, held = _cube(cell, output.name, related, sides, others)
                sense = "positive_unate" if follows == {True} else "negative_unate"
                found.append(Arc(related, output.name, sense, held, when))

            # Enable and disable arcs, where the data inputs are free
            data = liberty.function_pins(tree)
            for related in sorted(liberty.function_pins(off), key=names.index):
                others = [name for name in names if name != related and name not in data]
                sides, enables = [], set()
                for levels in itertools.product((0, 1), repeat=len(others)):
                    state = dict(zip(others, levels)) | dict.fromkeys(data, 0)
                    low, high = liberty.evaluate(off, state | {related: 0}), liberty.evaluate(off, state | {related: 1})
                    if low != high:
                        sides.append(dict(zip(others, levels)))
                        enables.add(low == 1)
                if not sides:
                    continue
                if len(enables) > 1:
                    raise CharacteriseError(f"{cell.name}: {related} both enables and disables {output.name}")
                when, held = _cube(cell, output.name, related, sides, others)
                sense = "positive_unate" if enables == {True} else "negative_unate"
                found.append(Arc(related, output.name, sense, held, when, "three_state"))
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
# Three-state run
# ----------------------------------------------------------------------------
# Each grid point has a copy for each level of the data inputs. The related
# input enables the output at the first edge and releases it at the second.
# The output starts at the other rail, set by .ic, as signoff starts an
# enabled output. At four fifths of the enabled window a pull of 100 kOhm to
# the other rail turns on, the pull of the specification's mode rows, and
# the release is the time from 50 % of the input's swing until the output
# has moved a tenth of its swing. A pull is needed because a released output
# that nothing pulls stays where it was. A pull of 100 kOhm moves a 1 pF load
# too slowly for a 20-80 % slew, so the release's transition is that of a
# straight ramp with the slope of its first fifth: the time from a tenth to
# a fifth of the swing, times six. A 1 pF load at the slow corner settles
# within a thousandth of its swing only after half the window, which is why
# the pull waits longer.

PULL_SIEMENS       = 1e-5
PULL_SHARE         = 0.8
RELEASE_SHARE      = 0.1
RELEASE_SLEW_SCALE = (SLEW_UPPER - SLEW_LOWER) / RELEASE_SHARE
START_SHARE        = 1e-2


def _data(cell, arc):
    """{output level: the levels of the data inputs that give it}, with the side inputs held."""
    tree  = liberty.parse_function(cell.function[arc.pin])
    names = [pin.name for pin in cell.inputs if pin.name in liberty.function_pins(tree)]
    found = {}
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))
        found.setdefault(liberty.evaluate(tree, dict(arc.side) | state | {arc.related: 0}), state)
    if sorted(found) != [0, 1]:
        raise CharacteriseError(f"{cell.name}: the data inputs of {arc.pin} give it one level alone")
    return found


def three_state_deck(cell, arc, corner, order, slews=SLEWS_NS, loads=LOADS_PF):
    """ngspice deck of a three-state arc over the whole grid. ORDER is the netlist's port order."""
    timeline = Timeline.of(loads)
    related  = cell.pin(arc.related)
    output   = cell.pin(arc.pin)
    high_in  = corner.volts(related.domain)
    high_out = corner.volts(output.domain)
    data     = _data(cell, arc)
    pull_on  = timeline.rise + PULL_SHARE * (timeline.fall - timeline.rise)
    enable   = arc.enabling_edge
    release  = {"rise": "fall", "fall": "rise"}[enable]
    lines    = [f"* {cell.name} arc {arc.name} at {corner.name}", OPTIONS]
    measures = []

    # Pull control, shared by every copy
    lines.append(f"vpull pull 0 pwl(0 0 {pull_on:.6e} 0 {pull_on + timeline.step:.6e} {PULL_SIEMENS:g})")

    for (slew_at, slew), (load_at, load), level in itertools.product(enumerate(slews), enumerate(loads), (1, 0)):
        label  = tag(slew_at, load_at)
        copy   = f"{label}d{level}"
        node   = {name: _node(name, copy) for name in order}
        length = ramp(slew)
        edge   = "rise" if level else "fall"
        other  = 0.0 if level else high_out

        # Copy, supplies, inputs, load and pull
        lines.append(f"x_{copy} {' '.join(node[name] for name in order)} {cell.name}")
        lines += [f"v{node[supply]} {node[supply]} 0 {corner.volts(supply):g}" for supply in SUPPLIES]
        for name, held in arc.side:
            lines.append(f"v{node[name]} {node[name]} 0 {held * corner.volts(cell.pin(name).domain):g}")
        for name, held in data[level].items():
            lines.append(f"v{node[name]} {node[name]} 0 {held * corner.volts(cell.pin(name).domain):g}")
        first, second = (0, high_in) if enable == "rise" else (high_in, 0)
        points = [(0, first), (timeline.rise, first), (timeline.rise + length, second),
                  (timeline.fall, second), (timeline.fall + length, first)]
        lines.append(f"v{node[arc.related]} {node[arc.related]} 0 pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")")
        lines.append(f"c{node[arc.pin]} {node[arc.pin]} 0 {load * PICO:.6e}")
        lines.append(f"b{node[arc.pin]} {node[arc.pin]} 0 i=v(pull)*(v({node[arc.pin]})-{other:g})")
        lines.append(f".ic v({node[arc.pin]})={other:g}")

        # Enable delay and slew
        start = timeline.rise
        lower, upper = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
        measures.append(f".meas tran start_{edge}_{label} find v({node[arc.pin]}) at={start:.6e}")
        measures.append(f".meas tran enable_cell_{edge}_{label} trig v({node[arc.related]}) val={DELAY_SHARE * high_in:g} {enable}=1 td={start:.6e} "
                        f"targ v({node[arc.pin]}) val={DELAY_SHARE * high_out:g} {edge}=1 td={start:.6e}")
        measures.append(f".meas tran enable_{edge}_transition_{label} trig v({node[arc.pin]}) val={lower * high_out:g} {edge}=1 td={start:.6e} "
                        f"targ v({node[arc.pin]}) val={upper * high_out:g} {edge}=1 td={start:.6e}")
        measures.append(f".meas tran v_{edge}_{label} find v({node[arc.pin]}) at={pull_on:.6e}")

        # Release delay, named by the edge of the output's level to Z
        gone  = "fall" if level else "rise"
        below = (1 - RELEASE_SHARE) * high_out if level else RELEASE_SHARE * high_out
        further = (1 - 2 * RELEASE_SHARE) * high_out if level else 2 * RELEASE_SHARE * high_out
        measures.append(f".meas tran disable_cell_{gone}_{label} trig v({node[arc.related]}) val={DELAY_SHARE * high_in:g} {release}=1 "
                        f"td={timeline.fall:.6e} targ v({node[arc.pin]}) val={below:g} {gone}=1 td={timeline.fall:.6e}")
        measures.append(f".meas tran disable_{gone}_transition_{label} trig v({node[arc.pin]}) val={below:g} {gone}=1 td={timeline.fall:.6e} "
                        f"targ v({node[arc.pin]}) val={further:g} {gone}=1 td={timeline.fall:.6e}")

    lines.append(f".tran {timeline.step / 10:.6e} {timeline.end + timeline.step:.6e} 0 {timeline.step:.6e}")
    return "\n".join(lines + measures) + "\n", timeline


def three_state_names(slews=SLEWS_NS, loads=LOADS_PF):
    """Every figure that a three-state run must print."""
    names = []
    for label in (tag(i, j) for i, j in itertools.product(range(len(slews)), range(len(loads)))):
        for edge in ("rise", "fall"):
            names += [f"start_{edge}_{label}", f"enable_cell_{edge}_{label}", f"enable_{edge}_transition_{label}",
                      f"v_{edge}_{label}", f"disable_cell_{edge}_{label}", f"disable_{edge}_transition_{label}"]
    return names


def three_state_tables(text, cell, arc, corner, slews=SLEWS_NS, loads=LOADS_PF):
    """(enable tables, disable tables) from the ngspice output TEXT. A missing or unsettled figure raises."""
    try:
        found = spice.figures(text, three_state_names(slews, loads), corner.temp)
    except SpiceError as error:
        raise CharacteriseError(f"{cell.name} {arc.name} at {corner.name}: {error}") from None
    high_out = corner.volts(cell.pin(arc.pin).domain)
    grid     = list(itertools.product(range(len(slews)), range(len(loads))))
    where    = f"{cell.name} {arc.name} at {corner.name}"

    def rows(value):
        return [[_figure(value(i, j)) for j in range(len(loads))] for i in range(len(slews))]

    # Every output starts at the other rail and settles at its own.
    for (i, j), edge in itertools.product(grid, ("rise", "fall")):
        label, rail = tag(i, j), high_out if edge == "rise" else 0.0
        start = found[f"start_{edge}_{label}"]
        if abs(start - (high_out - rail)) > START_SHARE * high_out:
            raise CharacteriseError(f"{where}, slew {slews[i]} ns, load {loads[j]} pF: {arc.pin} starts its {edge} "
                                    f"at {start:.4g} V, not at the other rail")
        level = found[f"v_{edge}_{label}"]
        if abs(level - rail) > SETTLED_SHARE * high_out:
            raise CharacteriseError(f"{where}, slew {slews[i]} ns, load {loads[j]} pF: {arc.pin} is {level:.4g} V "
                                    f"before the pull, not settled at {rail:g} V")

    # Delay and slew of the enable, delay of the release
    enable, disable = {}, {}
    for edge in ("rise", "fall"):
        enable[f"cell_{edge}_ns"] = _table(rows(lambda i, j: found[f"enable_cell_{edge}_{tag(i, j)}"] / NANO), slews, loads, "ns")
        values = rows(lambda i, j: found[f"enable_{edge}_transition_{tag(i, j)}"] / NANO)
        if min(map(min, values)) <= 0:
            raise CharacteriseError(f"{where}: an enabled {edge} slew of zero or less")
        enable[f"{edge}_transition_ns"] = _table(values, slews, loads, "ns")
        values = rows(lambda i, j: found[f"disable_cell_{edge}_{tag(i, j)}"] / NANO)
        if min(map(min, values)) <= 0:
            raise CharacteriseError(f"{where}: a release delay of zero or less")
        disable[f"cell_{edge}_ns"] = _table(values, slews, loads, "ns")
        values = rows(lambda i, j: RELEASE_SLEW_SCALE * found[f"disable_{edge}_transition_{tag(i, j)}"] / NANO)
        if min(map(min, values)) <= 0:
            raise CharacteriseError(f"{where}: a released {edge} slew of zero or less")
        disable[f"{edge}_transition_ns"] = _table(values, slews, loads, "ns")
    return enable, disable


# ----------------------------------------------------------------------------
# Capacitance of a three-state output
# ----------------------------------------------------------------------------
# The output is released and driven by a straight ramp of the middle slew,
# up and then down. Its capacitance is the charge over the swing, less the
# standing current of the source, as for an input.

def released(cell, output):
    """The first input state in which OUTPUT is released."""
    off = liberty.parse_function(cell.three_state.get(output, "0"))
    for state in states(cell):
        if liberty.evaluate(off, state):
            return state
    raise CharacteriseError(f"{cell.name}: {output} is released in no input state")


def capacitance_deck(cell, output, corner, order):
    timeline = Timeline.of((CAPACITANCE_LOAD_PF,))
    state    = released(cell, output)
    high     = corner.volts(cell.pin(output).domain)
    node     = {name: _node(name, "c") for name in order}
    length   = ramp(MIDDLE_SLEW_NS)
    lines    = [f"* {cell.name} capacitance of {output} at {corner.name}", OPTIONS,
                f"x_c {' '.join(node[name] for name in order)} {cell.name}"]
    lines   += [f"v{node[supply]} {node[supply]} 0 {corner.volts(supply):g}" for supply in SUPPLIES]
    lines   += [f"v{node[name]} {node[name]} 0 {level * corner.volts(cell.pin(name).domain):g}" for name, level in state.items()]
    points   = [(0, 0), (timeline.rise, 0), (timeline.rise + length, high), (timeline.fall, high), (timeline.fall + length, 0)]
    lines.append(f"v{node[output]} {node[output]} 0 pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")")
    for edge in ("rise", "fall"):
        start, end = timeline.window(edge)
        lines.append(f".meas tran q_{edge} integ i(v{node[output]}) from={start:.6e} to={end:.6e}")
        lines.append(f".meas tran i_{edge} find i(v{node[output]}) at={end:.6e}")
    lines.append(f".tran {timeline.step / 10:.6e} {timeline.end + timeline.step:.6e} 0 {timeline.step:.6e}")
    return "\n".join(lines) + "\n", timeline


def output_capacitance(text, cell, output, corner, timeline):
    """{rise, fall and mean capacitance in pF} of a released OUTPUT from the ngspice output TEXT."""
    try:
        found = spice.figures(text, ["q_rise", "i_rise", "q_fall", "i_fall"], corner.temp)
    except SpiceError as error:
        raise CharacteriseError(f"{cell.name} capacitance of {output} at {corner.name}: {error}") from None
    # The source gives charge on the rising ramp and takes it back on the falling one.
    high, values = corner.volts(cell.pin(output).domain), {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        start, end = timeline.window(edge)
        values[edge] = _figure(-sign * (found[f"q_{edge}"] - found[f"i_{edge}"] * (end - start)) / high / PICO)
    if min(values.values()) <= 0:
        raise CharacteriseError(f"{cell.name}: the released {output} takes no charge, or charge of the wrong sign, "
                                f"at {corner.name}")
    return {"rise_capacitance_pF": values["rise"], "fall_capacitance_pF": values["fall"],
            "capacitance_pF": _figure((values["rise"] + values["fall"]) / 2)}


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
    lines += [".control", "op", *prints, f"print {' '.join(names)}", "rusage everything", ".endc"]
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

        # Each driven output must hold the level of its function, within 10 % of its swing.
        for pin in cell.outputs:
            try:
                if liberty.evaluate(liberty.parse_function(cell.three_state.get(pin.name, "0")), state):
                    continue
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
    share = max(1, len(os.sched_getaffinity(0)) // len(cells.corners()))
    return max(1, min(runs, share))


def _run(deck, corner, netlist, folder):
    try:
        return spice.run(spice.compose(corner, deck, [netlist], title=folder.name), folder)
    except SpiceError as error:
        raise CharacteriseError(f"{folder.name} at {corner.name}: {error}") from None


def arc_slews(cell, arc, slews):
    """The slews of ARC's tables: SLEWS for a data input, and three of them for a select of a level shifter.

    A select of a level shifter is an input that carries no level to another
    supply. It changes seldom, and its arcs cost most of the cell's runs, so
    its tables take the fastest, the middle and the slowest slew alone.
    """
    if not cell.shifter or arc.related in liberty.shifted(cell):
        return slews
    return tuple(slew for slew in slews if slew in SELECT_SLEWS_NS) or slews


def characterise(cell_name, corner_name, netlist, work, slews=SLEWS_NS, loads=LOADS_PF):
    """The characterisation of a cell at a corner, as the JSON document's dict."""
    try:
        cell, corner = cells.cell(cell_name), cells.corner(corner_name)
    except CellError as error:
        raise CharacteriseError(str(error)) from None
    order, every = ports(cell, netlist), arcs(cell)
    work = Path(work)

    # Runs, one folder each
    # The three-state runs are the longest, so they start first.
    jobs = {}
    for arc in sorted(every, key=lambda arc: arc.kind != "three_state"):
        maker = three_state_deck if arc.kind == "three_state" else arc_deck
        jobs[arc.name] = maker(cell, arc, corner, order, arc_slews(cell, arc, slews), loads)
    jobs["leakage"] = (leakage_deck(cell, corner, order), None)
    for output in cell.three_state:
        jobs[f"capacitance-{output}"] = capacitance_deck(cell, output, corner, order)
    with concurrent.futures.ThreadPoolExecutor(workers(len(jobs))) as pool:
        running = {name: pool.submit(_run, deck, corner, netlist, work / name) for name, (deck, _) in jobs.items()}
        texts = {name: future.result() for name, future in running.items()}

    # Tables
    timing = []
    for arc in every:
        common = {"related_pin": arc.related, "pin": arc.pin, "when": arc.when, "side_inputs": dict(arc.side)}
        if arc.kind == "three_state":
            enable, disable = three_state_tables(texts[arc.name], cell, arc, corner, arc_slews(cell, arc, slews), loads)
            opposite = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[arc.sense]
            timing.append({**common, "timing_sense": arc.sense, "timing_type": "three_state_enable", **enable})
            timing.append({**common, "timing_sense": opposite, "timing_type": "three_state_disable", **disable})
            continue
        tables = arc_tables(texts[arc.name], cell, arc, corner, jobs[arc.name][1], arc_slews(cell, arc, slews), loads)
        timing.append({**common, "timing_sense": arc.sense, "timing_type": "combinational", **tables})
    leakage = leakage_table(texts["leakage"], cell, corner)

    # Pins
    pins = {}
    for pin in cell.pins:
        entry = {"direction": pin.direction, "supply": pin.domain, "swing_V": corner.volts(pin.domain)}
        if pin.direction == "input":
            entry |= input_capacitance(cell, pin, timing, loads)
        else:
            entry |= {"function": cell.function[pin.name], "max_capacitance_pF": max(loads)}
            if pin.name in cell.three_state:
                name = f"capacitance-{pin.name}"
                entry |= {"three_state": cell.three_state[pin.name],
                          **output_capacitance(texts[name], cell, pin.name, corner, jobs[name][1])}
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
        if entry["related_pin"] != pin.name or "input_capacitance_pF" not in entry:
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
# Reuse of a record
# ----------------------------------------------------------------------------
# A characterisation follows from the inputs below alone: the netlist, the
# grid, the code that composes, runs and reads the decks, the corners file,
# the kit's models and the ngspice that runs them. Its record carries their
# digest, and a committed record whose digest equals this build's is used
# again in place of new runs, because the runs of one cell take up to a
# quarter of an hour of CPU time. A change of any input runs them again.

CODE   = ("idulc/characterise.py", "idulc/spice.py", "idulc/liberty.py", "idulc/cells.py")
MODELS = ("models", "osdi")


def inputs_digest(cell_name, corner_name, netlist, slews=SLEWS_NS, loads=LOADS_PF):
    """sha256 of everything that the characterisation of CELL_NAME at CORNER_NAME follows from."""
    digest = hashlib.sha256(repr((cell_name, corner_name, tuple(slews), tuple(loads))).encode())
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no such netlist: {netlist}")
    files = [Path(netlist), *(cells.ROOT / name for name in CODE), cells.CORNERS_FILE]
    files += sorted(path for folder in MODELS for path in (spice.NGSPICE / folder).rglob("*") if path.is_file())
    for path in files:
        if not path.is_file():
            raise CharacteriseError(f"an input of the characterisation is missing: {path}")
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    try:
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteriseError(f"ngspice gives no version ({error})") from None
    digest.update(version.encode())
    return digest.hexdigest()


def reusable(record, digest):
    """The document of RECORD if it holds DIGEST, else None. A record that can't be read is no record."""
    path = Path(record)
    if not path.is_file():
        return None
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path} is not JSON ({error})") from None
    return document if document.get("inputs_sha256") == digest else None


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def dump(document):
    """JSON text with each row of numbers on one line."""
    text = json.dumps(document, indent=1, allow_nan=False)
    row = re.compile(r"\[\s*([-+\d.eE]+(?:,\s*[-+\d.eE]+)*)\s*\]")
    return row.sub(lambda found: "[" + ", ".join(word.strip() for word in found[1].split(",")) + "]", text) + "\n"


def main(arguments):
    if len(arguments) not in (4, 6) or (len(arguments) == 6 and arguments[4] != "--reuse"):
        print("usage: python -m idulc.characterise CELL CORNER NETLIST OUT.json [--reuse RECORD.json]", file=sys.stderr)
        return 2
    cell, corner, netlist, out = arguments[:4]
    out = Path(out)
    work = out.parent.parent / "work" / corner / cell
    try:
        digest = inputs_digest(cell, corner, netlist)
        document = reusable(arguments[5], digest) if len(arguments) == 6 else None
        if document is not None:
            print(f"characterise: {cell} at {corner} reuses {arguments[5]}, whose inputs are unchanged")
        else:
            document = characterise(cell, corner, netlist, work) | {"inputs_sha256": digest}
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(document))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
