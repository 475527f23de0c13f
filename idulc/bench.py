# ----------------------------------------------------------------------------
# bench.py  Runs the bench decks on the kit's cells
# ----------------------------------------------------------------------------
"""The bench runner: the kit's cells on the decks of the idulc cells.

signoff runs every deck on the idulc cells. The runner runs what signoff
cannot: the kit's counterpart of each idulc cell (the kit's schematic
netlist) on the decks that the two share, at every point that the deck
has. Every deck runs at the three sign-off corners, and the decks of the
up-converting cells at the worst points of the architecture, section 1.1,
as well. The decks are composed as signoff composes a bench, by
idulc.spice. run() runs one idulc cell on one bench at one point the same
way, which tests/built/test_bench_agrees.py holds against signoff's run.

A deck that names the internal nodes of its idulc cell, as the power
sequencing decks do, is no deck of the kit's cell. The kit has no universal
converter, so idulc_universal_1 shares no deck with the kit.

For the kit's cell, the deck's instance lines name an adapter with the ports
of the idulc cell, so that both cells run the same deck text. The adapter
of sg13g2_LevelUp holds one whole sg13g2_LevelUp, and the kit's netlist is
included from $PDK_ROOT and never copied.

The adapter of sg13g2_LevelDown holds the kit's level-down core without its
secondary protection, because the specification's level-down limits are
derived from that core and the protection's dantenna model stops ngspice on
falling edges. The runner derives it at run time from the device lines of
sg13g2_LevelDown in the kit's netlist. The derived text is written only into
the deck of each run, in its run folder under OUTDIR. It is never committed
and never used as a library cell.

The kit's figures depend only on the kit and the decks, so `make kit` makes
them outside CI and commits them as a short report, studies/kit_cells/
figures.csv, whose header names the run that made it. recheck() simulates
one typical point of each kit cell again and fails where a figure differs
from the report by more than 1 % (by an absolute bound near zero).

    python -m idulc.bench --kit OUTDIR [--report FILE] [--workers N]

Writes OUTDIR/CELL/BENCH/POINT.json, each run in the folder OUTDIR/CELL/
BENCH/POINT/, in a pool of one worker a processor (at most N) and one thread
a run, and the report FILE once every run has passed. Exit 1 when any run
fails, naming its point, and 2 on an unreadable input.
"""

import argparse
import itertools
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from idulc import cells, spice
from idulc.cells import CellError
from idulc.spice import SpiceError

ROOT        = cells.ROOT
BENCHES     = ROOT / "benches"
EXTRACTED   = ROOT / "build" / "extracted"
LIMITS_FILE = ROOT / "signoff" / "central.limits.toml"
KIT_NETLIST = spice.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"

# A figure's name ends in its unit. Other measures are steps towards one.
UNITS = ("pct", "ps", "uw", "v", "na", "fc", "ua")


# Limits of the figures that no specification row judges, from the idulc
# Library Description, section 5.4. A switch-off may draw a quarter of the
# charge of one input edge and half the saturation current of the hold.
OWN_LIMITS = {
    "universal_1_mode_change.al_switch_off_fc":      7.0,
    "universal_1_mode_change.ah_switch_off_fc":      35.0,
    "universal_1_mode_change.al_switch_off_peak_ua": 30.0,
    "universal_1_mode_change.ah_switch_off_peak_ua": 55.0,
}


class BenchError(Exception):
    """A deck, limits file or run that the runner cannot use."""


# ----------------------------------------------------------------------------
# Benched cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Benched:
    cell: str               # the idulc cell
    decks: tuple            # its benches shared with the kit, each a deck in benches/
    kit: str | None         # the kit's counterpart on the same decks, None where the kit has none
    adapter: str | None     # subcircuit on the idulc cell's ports that holds the kit's
    adapted: str | None     # "whole" holds the kit's cell, "core" its core alone
    worst: tuple            # benches that also run at the worst points
    alone: tuple            # benches of the idulc cell alone, which name its internal nodes

    def __post_init__(self):
        # A cell without a kit counterpart has nothing to share or adapt.
        if self.kit is None and (self.decks or self.adapter or self.adapted):
            raise BenchError(f"{self.cell} has no kit counterpart, so it shares no deck and has no adapter")
        if stray := set(self.worst) - set(self.benches):
            raise BenchError(f"{self.cell} runs {', '.join(sorted(stray))} at the worst points, which are none of its benches")

    @property
    def benches(self):
        """Every bench of the cell, those shared with the kit first."""
        return self.decks + self.alone

    @property
    def cells(self):
        """The idulc cell, and the kit's counterpart where there is one."""
        return (self.cell,) if self.kit is None else (self.cell, self.kit)


BENCHED = (
    Benched(
        cell    = "idulc_levelup_1",
        decks   = ("levelup_1_transient", "levelup_1_lowest_vddl"),
        kit     = "sg13g2_LevelUp",
        adapter = "sg13g2_levelup_adapter",
        adapted = "whole",
        worst   = ("levelup_1_transient", "levelup_1_lowest_vddl"),
        alone   = ("levelup_1_power_up",),
    ),
    Benched(
        cell    = "idulc_leveldown_1",
        decks   = ("leveldown_1_transient", "leveldown_1_lowest_input"),
        kit     = "sg13g2_LevelDown",
        adapter = "sg13g2_leveldown_core_adapter",
        adapted = "core",
        worst   = (),
        alone   = ("leveldown_1_power_up",),
    ),
    Benched(
        cell    = "idulc_universal_1",
        decks   = (),
        kit     = None,
        adapter = None,
        adapted = None,
        worst   = ("universal_1_transient", "universal_1_lowest_vddl"),
        alone   = ("universal_1_modes", "universal_1_power_up", "universal_1_transient",
                   "universal_1_lowest_vddl", "universal_1_mode_change"),
    ),
)

# The level-up's names, the defaults of the adapter's functions.
LEVELUP  = BENCHED[0]
CELL     = LEVELUP.cell
KIT_CELL = LEVELUP.kit

# Whole adapter: the kit's ports in its own order, and the idulc port on each.
KIT_PORTS = {"vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "Y"}

# Core adapter: the kit's ports, the protection between pad and padres, and the idulc port on each net.
CORE_PORTS      = ("vdd", "vss", "iovdd", "iovss", "pad", "core")
PROTECTION      = "sg13g2_SecondaryProtection"
PROTECTION_NETS = ("iovdd", "iovss", "pad", "padres")
CORE_NETS       = {"padres": "A", "core": "Y", "vdd": "VDDL", "vss": "VSS", "iovss": "VSS", "iovdd": "VDDH"}
CORE_MODELS     = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def benched(cell):
    """The entry of BENCHED whose cell or kit counterpart is CELL."""
    for entry in BENCHED:
        if cell in entry.cells:
            return entry
    raise BenchError(f"no bench runs the cell {cell}")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str
    corner: cells.Corner
    vddh: float
    temp: float

    @property
    def vddl(self):
        return self.corner.vddl

    @property
    def named(self):
        """True at a named corner, False at a worst point."""
        return self.name == self.corner.name


def _volts(value):
    """3.0 as 3p0 and 3.6 as 3p6."""
    text = f"{value:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p").replace("-", "m")


def _celsius(value):
    """-40 as m40 and 125 as 125."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def point_name(corner, vddh=None, temp=None):
    """The corner's name, with a suffix where a worst point changes VDDH and temperature."""
    if vddh is None and temp is None:
        return corner.name
    if vddh is None or temp is None:
        raise BenchError(f"a worst point at {corner.name} needs both VDDH and temperature")
    return f"{corner.name}_vddh{_volts(vddh)}_temp{_celsius(temp)}"


def worst_decks():
    """The decks that run at the worst points."""
    return tuple(bench for entry in BENCHED for bench in entry.worst)


def _listed(value):
    return value if isinstance(value, list) else [value]


def worst_conditions(path=LIMITS_FILE, decks=None):
    """(corner name, ((VDDH, temperature), ...)) of the rows of DECKS that have an `at`.

    DECKS are those that run at the worst points, unless given. The points
    are read from the locked limits, so that no value is typed twice. They
    are every combination of each row's `at`, joined over the rows, which
    must all name one corner.
    """
    decks = worst_decks() if decks is None else decks
    file = Path(path)
    if not file.is_file():
        raise BenchError(f"limits file not found: {file}")
    try:
        rows = tomllib.loads(file.read_text())["spec"]
        chosen = [row for row in rows if "at" in row and row["figure"].split(".")[0] in decks]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{file}: no readable rows ({error!r})") from None
    if not chosen:
        raise BenchError(f"{file}: no row of {', '.join(decks)} names worst conditions")

    corners, found = set(), set()
    for row in chosen:
        at, named = row["at"], row.get("corners", [])
        if not isinstance(at, dict) or sorted(at) != ["temp", "vddh"] or len(named) != 1:
            raise BenchError(f"{file}: row {row.get('name')} needs one corner and at = {{vddh, temp}}")
        try:
            found.update(itertools.product(map(float, _listed(at["vddh"])), map(float, _listed(at["temp"]))))
        except (TypeError, ValueError):
            raise BenchError(f"{file}: row {row.get('name')} has an at that is not numbers") from None
        corners.add(named[0])
    if len(corners) != 1:
        raise BenchError(f"{file}: the worst rows of {', '.join(decks)} name different corners")
    return corners.pop(), tuple(sorted(found))


def points(corners_path=cells.CORNERS_FILE, limits_path=LIMITS_FILE):
    """The sign-off corners, then the worst points."""
    corners = cells.corners(corners_path)
    found = [Point(corner.name, corner, corner.vddh, corner.temp) for corner in corners]

    name, conditions = worst_conditions(limits_path)
    base = next((corner for corner in corners if corner.name == name), None)
    if base is None:
        raise BenchError(f"the worst rows name the corner {name}, which is not in {corners_path}")
    for vddh, temp in conditions:
        found.append(Point(point_name(base, vddh, temp), base, vddh, temp))
    return found


def point_named(name, point_list=None):
    """The point called NAME, among POINT_LIST or the project's points."""
    point_list = points() if point_list is None else point_list
    for one in point_list:
        if one.name == name:
            return one
    raise BenchError(f"no point {name}; the points are {', '.join(one.name for one in point_list)}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_path(bench):
    return BENCHES / f"{bench}.sp"


def figure_names(deck):
    """The figures that DECK prints: measures and echoes whose names end in a unit."""
    lines = [line for line in deck.split("\n") if not line.lstrip().startswith("*")]
    text  = "\n".join(lines)
    names = re.findall(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", text)
    names += re.findall(r"(?im)^\s*echo\s+(\w+)\s*=", text)
    found = [name.lower() for name in names if name.lower().rsplit("_", 1)[-1] in UNITS and "_" in name]
    if not found:
        raise BenchError("the deck prints no figure (a name that ends in _" + ", _".join(UNITS) + ")")
    return list(dict.fromkeys(found))


def is_sweep(bench):
    """Whether BENCH loops over transients, which makes it far longer than one.

    A deck that is missing counts as no sweep here, and its run fails by name.
    """
    path = deck_path(bench)
    return path.is_file() and re.search(r"(?im)^\s*while\b", path.read_text()) is not None


# ----------------------------------------------------------------------------
# Kit adapters
# ----------------------------------------------------------------------------

def cell_ports(cell=CELL):
    """The ports of CELL in its netlist's order: its pins, then the supplies."""
    return [pin.name for pin in cells.cell(cell).pins] + list(cells.SUPPLIES)


def kit_subcircuit(path=KIT_NETLIST, kit=KIT_CELL):
    """The ports and the lines inside the one definition of KIT in the kit's netlist."""
    file = Path(path)
    if not file.is_file():
        raise BenchError(f"the kit's netlist is not at {file}")
    lines = file.read_text(errors="replace").split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{kit}(\s|$)", line)]
    if len(starts) != 1:
        raise BenchError(f"{file} defines {kit} {len(starts)} times")

    ports = lines[starts[0]].split()[2:]
    inside = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            return ports, inside
        inside.append(line)
    raise BenchError(f"{file}: {kit} has no .ends")


def kit_ports(path=KIT_NETLIST, kit=KIT_CELL):
    """The ports of KIT in the kit's netlist."""
    return kit_subcircuit(path, kit)[0]


def whole_adapter(entry, path):
    """A subcircuit with the ports of the idulc cell that holds one whole kit cell."""
    ports = kit_ports(path, entry.kit)
    if [port.lower() for port in ports] != list(KIT_PORTS):
        raise BenchError(f"{entry.kit} has the ports {' '.join(ports)}, not {' '.join(KIT_PORTS)}")
    nets = [KIT_PORTS[port.lower()] for port in ports]
    return [f"* {entry.kit} on the ports of {entry.cell}",
            f".subckt {entry.adapter} {' '.join(cell_ports(entry.cell))}",
            f"XKIT {' '.join(nets)} {entry.kit}",
            f".ends {entry.adapter}"]


def device(line, kit):
    """(name, nets, model, parameters) of one MOS line of KIT's core, in the kit's text."""
    words = line.split()
    nets = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
    parameters = words[1 + len(nets):]
    understood = (re.fullmatch(r"(?i)x\w+", words[0]) and len(nets) == 5
                  and nets[-1].lower() in CORE_MODELS
                  and all(re.fullmatch(r"\w+", net) for net in nets[:-1])
                  and all(re.fullmatch(r"\w+=[^=\s]+", parameter) for parameter in parameters))
    if not understood:
        raise BenchError(f"{kit} holds a line that the core adapter does not understand: {line.strip()}")
    return words[0], nets[:-1], nets[-1], parameters


def core_adapter(entry, path):
    """A subcircuit with the ports of the idulc cell that holds the kit cell's core.

    The core is every device line of the kit's cell less its one instance of
    the secondary protection, with the kit's nets renamed by CORE_NETS.
    """
    ports, inside = kit_subcircuit(path, entry.kit)
    if [port.lower() for port in ports] != list(CORE_PORTS):
        raise BenchError(f"{entry.kit} has the ports {' '.join(ports)}, not {' '.join(CORE_PORTS)}")
    ports_of_cell = cell_ports(entry.cell)
    if not set(CORE_NETS.values()) <= set(ports_of_cell):
        raise BenchError(f"{entry.cell} has the ports {' '.join(ports_of_cell)}, which lack one of the core adapter's")

    # Protection and devices
    protections, devices = [], []
    for line in inside:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[-1].lower() == PROTECTION.lower():
            protections.append(words)
        else:
            devices.append(device(line, entry.kit))
    if len(protections) != 1:
        raise BenchError(f"{entry.kit} holds {len(protections)} instances of {PROTECTION}, not one")
    if [net.lower() for net in protections[0][1:-1]] != list(PROTECTION_NETS):
        raise BenchError(f"{entry.kit} has {PROTECTION} on {' '.join(protections[0][1:-1])}, "
                         f"not {' '.join(PROTECTION_NETS)}")
    if not devices:
        raise BenchError(f"{entry.kit} holds no device beside {PROTECTION}")

    # Renamed nets
    # An internal net that spells one of the idulc ports, or a kit port that
    # the adapter leaves open, would join or cut a net silently, so each fails.
    taken = {port.lower() for port in ports_of_cell} | {port.lower() for port in CORE_PORTS}
    lines = [f"* {entry.kit} without {PROTECTION}, on the ports of {entry.cell}",
             f".subckt {entry.adapter} {' '.join(ports_of_cell)}"]
    used = set()
    for name, nets, model, parameters in devices:
        renamed = []
        for net in nets:
            if net.lower() in CORE_NETS:
                renamed.append(CORE_NETS[net.lower()])
            elif net.lower() in taken:
                raise BenchError(f"{entry.kit} connects {name} to {net}, which the core adapter can't rename")
            else:
                renamed.append(net)
        used.update(renamed)
        lines.append(" ".join([name, *renamed, model, *parameters]))
    if missing := [port for port in ("A", "Y") if port not in used]:
        raise BenchError(f"the core of {entry.kit} connects no device to the idulc {' or '.join(missing)}")
    lines.append(f".ends {entry.adapter}")
    return lines


ADAPTERS = {"whole": whole_adapter, "core": core_adapter}


def adapter(path=KIT_NETLIST, entry=LEVELUP):
    """The lines of ENTRY's adapter, built from the kit's netlist at PATH."""
    if entry.kit is None:
        raise BenchError(f"{entry.cell} has no kit counterpart to adapt")
    if entry.adapted not in ADAPTERS:
        raise BenchError(f"{entry.kit} is adapted as {entry.adapted!r}, not one of {', '.join(ADAPTERS)}")
    return ADAPTERS[entry.adapted](entry, path)


def kit_deck(deck, path=KIT_NETLIST, entry=LEVELUP):
    """DECK with each instance of ENTRY's cell on its adapter, which follows the title."""
    lines = deck.split("\n")
    instance = re.compile(rf"(?i)^(\s*x\S*\s.*\s){entry.cell}(\s*)$")
    changed = []
    for line in lines[1:]:
        match = instance.match(line)
        changed.append(f"{match[1]}{entry.adapter}{match[2]}" if match else line)

    left = [line for line in changed if not line.lstrip().startswith("*") and re.search(rf"(?i)\b{entry.cell}\b", line)]
    if left:
        raise BenchError(f"the deck names {entry.cell} where the adapter can't take its place: {left[0].strip()}")
    if changed == lines[1:]:
        raise BenchError(f"the deck instantiates no {entry.cell}")
    return "\n".join([lines[0], *adapter(path, entry), *changed])


def netlist(cell):
    """The netlist that the figures of CELL come from."""
    entry = benched(cell)
    return EXTRACTED / f"{cell}.spice" if cell == entry.cell else KIT_NETLIST


def includes(cell):
    """The netlists that a run of CELL includes. The core adapter needs none."""
    entry = benched(cell)
    if cell == entry.kit and entry.adapted == "core":
        return []
    return [netlist(cell)]


def compose(cell, bench, point):
    """The whole deck of BENCH for CELL at POINT, and the names of its figures."""
    path = deck_path(bench)
    if not path.is_file():
        raise BenchError(f"the deck of bench {bench} is not at {path}")
    entry = benched(cell)
    if bench not in entry.benches:
        raise BenchError(f"{cell} has no bench {bench}")
    if cell == entry.kit and bench in entry.alone:
        raise BenchError(f"{bench} names the internal nodes of {entry.cell}, so it can't run on {cell}")
    deck = path.read_text()
    names = figure_names(deck)
    if cell == entry.kit:
        deck = kit_deck(deck, KIT_NETLIST, entry)
    for file in includes(cell):
        if not file.is_file():
            raise BenchError(f"the netlist of {cell} is not at {file}")
    text = spice.compose(point.corner, deck, includes(cell), temp=point.temp, vddh=point.vddh,
                         title=f"{bench} of {cell}")
    return text, names


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    cell: str
    bench: str
    point: Point
    outdir: Path

    @property
    def folder(self):
        return self.outdir / self.cell / self.bench / self.point.name

    @property
    def result(self):
        return self.outdir / self.cell / self.bench / f"{self.point.name}.json"

    @property
    def place(self):
        """The cell, bench and point, the key of the job's figures."""
        return (self.cell, self.bench, self.point.name)

    def __str__(self):
        return f"{self.cell} {self.bench} {self.point.name}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run(job, composed=None):
    """Run JOB and write its JSON. Returns its figures.

    COMPOSED is the job's deck and figure names from compose(), where the
    caller composed it already.
    """
    job.result.unlink(missing_ok=True)
    text, names = compose(job.cell, job.bench, job.point) if composed is None else composed
    figures = spice.figures(spice.run(text, job.folder), names, job.point.temp)
    corner = job.point.corner
    record = {"cell":    job.cell,
              "bench":   job.bench,
              "point":   job.point.name,
              "corner":  corner.name,
              "process": corner.process,
              "vddl":    job.point.vddl,
              "vddh":    job.point.vddh,
              "temp":    job.point.temp,
              "netlist": shown(netlist(job.cell)),
              "deck":    shown(deck_path(job.bench)),
              "figures": figures}
    job.result.write_text(json.dumps(record, indent=2) + "\n")
    return figures


def timed_run(job, composed=None):
    """The figures of run(JOB), and the CPU seconds of its ngspice run.

    A worker runs one ngspice at a time and waits for it, so the growth of
    its children's CPU time is that run's alone.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run(job, composed)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def jobs(outdir, point_list):
    """Every kit cell on each deck that it shares, at every point of the deck.

    A deck that takes no worst points runs at the named corners of
    POINT_LIST alone. The jobs are in the order of the table, the decks and
    POINT_LIST, which is the order of the report.
    """
    found = []
    for entry in BENCHED:
        for bench in entry.decks:
            found += [Job(entry.kit, bench, point, Path(outdir))
                      for point in point_list if point.named or bench in entry.worst]
    return found


def in_run_order(job_list):
    """JOB_LIST with the long sweeps first, so that the pool ends together."""
    return sorted(job_list, key=lambda job: not is_sweep(job.bench))


def workers(limit=None):
    """One worker a processor that the runner may use, and at most LIMIT."""
    count = len(os.sched_getaffinity(0))
    return count if limit is None else max(1, min(count, limit))


def simulate(job_list, limit=None):
    """Run JOB_LIST in a pool. Returns ({place: figures}, failed jobs).

    Every deck is composed here before the pool starts, so that all runs
    read the decks as they were at the start, even where a deck is edited
    while the pool runs.
    """
    composed, failures = {}, []
    for job in job_list:
        try:
            composed[job] = compose(job.cell, job.bench, job.point)
        except BenchError as error:
            failures.append(job)
            print(f"bench: FAIL {job}: {error}", flush=True)

    found = {}
    with ProcessPoolExecutor(max_workers=workers(limit)) as pool:
        futures = {pool.submit(timed_run, job, composed[job]): job for job in in_run_order(composed)}
        for future in as_completed(futures):
            job = futures[future]
            try:
                figures, seconds = future.result()
            except Exception as error:
                # A crash of a run is a failure of that point like any other.
                failures.append(job)
                print(f"bench: FAIL {job}: {error}", flush=True)
                continue
            found[job.place] = figures
            print(f"bench: {job}: cpu {seconds:.1f} s: "
                  + ", ".join(f"{name}={value:.6g}" for name, value in figures.items()), flush=True)
    return found, failures


def run_kit(outdir, report=None, limit=None):
    """Run every kit job, and write REPORT when every run passed. Returns the number of failed runs."""
    # The run's state is taken before any deck is read, so that it names the sources that the runs read.
    start = time.monotonic()
    made = None if report is None else made_now()
    all_jobs = jobs(outdir, points())
    found, failures = simulate(all_jobs, limit)
    seconds = time.monotonic() - start
    print(f"bench: runs {len(all_jobs)}, failed {len(failures)}, workers {workers(limit)}, "
          f"{seconds:.0f} s, output {outdir}", flush=True)

    if report is not None and failures:
        print(f"bench: {shown(report)} is left as it was, because {len(failures)} runs failed")
    elif report is not None:
        figures = {(*job.place, name): value for job in all_jobs for name, value in found[job.place].items()}
        write_report(report, figures, made)
        print(f"bench: report {shown(report)}, {len(figures)} figures")
    return len(failures)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# One line a figure: cell, bench, point, figure, value. The header names the
# run that made the report.

REPORT      = ROOT / "studies" / "kit_cells" / "figures.csv"
MAKE_TARGET = "make kit"
SOURCES     = ("cells", "benches", "idulc")
COLUMNS     = "cell,bench,point,figure,value"
ROW         = re.compile(rf"(\w+),(\w+),(\w+),(\w+),({spice.NUMBER}|[-+]?(?:nan|inf|infinity))", re.I)


@dataclass(frozen=True)
class Made:
    target: str             # the make target that ran the runner
    commit: str             # short commit, "and uncommitted changes" where SOURCES differ
    date: str               # UTC date of the run's start
    ngspice: str            # ngspice's version


def commit(root=ROOT):
    """The short commit of ROOT, with "and uncommitted changes" where SOURCES differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=root, capture_output=True,
                            text=True)
    if head.returncode or status.returncode:
        raise BenchError(f"git names no commit in {root}: {(head.stderr or status.stderr).strip()[:200]}")
    return head.stdout.strip() + (" and uncommitted changes" if status.stdout.strip() else "")


def ngspice_version(banner=None):
    """The version that ngspice's banner (from `ngspice -v` unless given) names."""
    if banner is None:
        try:
            done = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        banner = done.stdout + done.stderr
    found = re.findall(r"\bngspice-(\S+)", banner)
    if len(set(found)) != 1:
        raise BenchError(f"ngspice's banner names no single version: {banner.strip()[:200]!r}")
    return found[0]


def made_now(root=ROOT):
    """The run starting now, at ROOT's sources."""
    return Made(MAKE_TARGET, commit(root), datetime.now(timezone.utc).strftime("%Y-%m-%d"), ngspice_version())


def report_header(name, made):
    """The comment lines above the columns of the report called NAME."""
    return ["# " + "-" * 76,
            f"# {name}  The kit's cells on the idulc bench decks",
            "# " + "-" * 76,
            f"# Made by   {made.target}",
            f"# Commit    {made.commit}",
            f"# Date      {made.date}",
            f"# ngspice   {made.ngspice}",
            "#",
            "# Written by idulc.bench. sg13g2_LevelUp runs whole, on the ports of",
            "# idulc_levelup_1, and sg13g2_LevelDown as its core without",
            "# sg13g2_SecondaryProtection. Values have 6 significant digits. CI",
            "# simulates one typical point of each cell again and fails where a",
            "# figure differs from this file by more than 1 %."]


def write_report(path, figures, made):
    """Write FIGURES, {(cell, bench, point, figure): value}, as the report at PATH."""
    file = Path(path)
    lines = [*report_header(file.name, made), COLUMNS]
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{' '.join(key)} is {value}, which the report can't hold")
        lines.append(",".join([*key, f"{value:.6g}"]))

    # Write beside the report and rename, so that a stopped run leaves the old report whole.
    file.parent.mkdir(parents=True, exist_ok=True)
    partial = file.with_name(file.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(file)


def read_report(path=REPORT):
    """{(cell, bench, point, figure): value} of the report at PATH.

    Comment lines come before the columns line alone. A missing file, a line
    that is not understood, a key given twice and a value that is not finite
    each raise, as does a report without figures.
    """
    file = Path(path)
    if not file.is_file():
        raise BenchError(f"the report is not at {file}")
    lines = file.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()

    figures, columns = {}, False
    for number, line in enumerate(lines, 1):
        where = f"{file}, line {number}"
        if not columns and line.startswith("#"):
            continue
        if not columns:
            if line != COLUMNS:
                raise BenchError(f"{where}: not understood where the columns {COLUMNS} belong: {line[:80]!r}")
            columns = True
            continue
        row = ROW.fullmatch(line)
        if not row:
            raise BenchError(f"{where}: not understood: {line[:80]!r}")
        key, value = row.groups()[:4], float(row[5])
        if not math.isfinite(value):
            raise BenchError(f"{where}: {' '.join(key)} is {value}, not a finite value")
        if key in figures:
            raise BenchError(f"{where}: {' '.join(key)} is given twice")
        figures[key] = value

    if not figures:
        raise BenchError(f"{file} holds no figure")
    return figures


# ----------------------------------------------------------------------------
# Re-check
# ----------------------------------------------------------------------------
# A figure agrees with the report within the larger of 1 % of the report's
# value and its unit's absolute bound below. The bound decides only near
# zero, as for the low swing, a few 1e-5 % either side of zero, where 1 % of
# the value lies far below the numerical noise of ngspice.

RECHECKED   = (("sg13g2_LevelUp", "levelup_1_transient"), ("sg13g2_LevelDown", "leveldown_1_transient"))
RECHECK_AT  = "typ_1p20V_3p30V_25C"
RELATIVE    = 0.01
NEAR_ZERO   = {
    "pct": 0.01,            # of the supply, 0.33 mV of VDDH
    "ps":  0.1,
    "uw":  0.01,
    "v":   0.001,           # a tenth of the sweeps' 10 mV step
    "na":  0.01,
    "fc":  0.01,
    "ua":  0.01,
}


def allowed(name, value):
    """The largest difference from VALUE, the report's value of the figure NAME, that agrees."""
    unit = name.rsplit("_", 1)[-1]
    if unit not in NEAR_ZERO:
        raise BenchError(f"the figure {name} has no unit of {', '.join(NEAR_ZERO)}")
    return max(RELATIVE * abs(value), NEAR_ZERO[unit])


def compare(reported, found):
    """Each difference of FOUND, {(cell, bench, point): {figure: value}}, from REPORTED.

    REPORTED is read_report()'s. Compared are the points of FOUND alone, and
    a figure there that only one side has is a difference. Returns one line
    a difference, none where they agree.
    """
    differences = []
    for place, figures in found.items():
        listed = {key[3]: value for key, value in reported.items() if key[:3] == place}
        where = " ".join(place)
        for name in sorted(listed.keys() - figures.keys()):
            differences.append(f"{where} {name}: in the report, but the run printed no such figure")
        for name, value in figures.items():
            if name not in listed:
                differences.append(f"{where} {name}: printed by the run, but missing from the report")
            elif abs(value - listed[name]) > allowed(name, listed[name]):
                differences.append(f"{where} {name}: {value:.6g} in the run, {listed[name]:.6g} in the report, "
                                   f"more than {allowed(name, listed[name]):.3g} apart")
    return differences


def recheck_jobs(outdir, point_list=None):
    """The typical point of each kit cell that the re-check runs."""
    at = point_named(RECHECK_AT, point_list)
    return [Job(cell, bench, at, Path(outdir)) for cell, bench in RECHECKED]


def recheck(outdir, path=REPORT, limit=None):
    """Simulate the typical point of each kit cell again, and fail where it differs from the report.

    Returns the figures of the runs, {(cell, bench, point): {figure: value}}.
    """
    reported = read_report(path)
    job_list = recheck_jobs(outdir)
    found, failures = simulate(job_list, limit)
    if failures:
        raise BenchError(f"the re-check could not run {', '.join(str(job) for job in failures)}")
    differences = compare(reported, found)
    if differences:
        raise BenchError(f"the kit's cells differ from {shown(path)}:\n  " + "\n  ".join(differences))
    return {job.place: found[job.place] for job in job_list}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def count(text):
    """A whole number of at least 1, for --workers."""
    if not re.fullmatch(r"[1-9]\d*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m idulc.bench",
                                     description="Runs the bench decks on the kit's cells.")
    parser.add_argument("--kit", action="store_true", required=True, help="every kit cell, deck and point")
    parser.add_argument("--report", type=Path, help="the report to write once every run has passed")
    parser.add_argument("--workers", type=count, help="at most this many runs at once")
    parser.add_argument("outdir", type=Path)
    options = parser.parse_args(arguments)
    try:
        return 1 if run_kit(options.outdir, options.report, options.workers) else 0
    except (BenchError, CellError, SpiceError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
