# ----------------------------------------------------------------------------
# bench.py  Runs the level-up benches on both cells
# ----------------------------------------------------------------------------
"""The project's bench runner, for the datasheets and the paper study.

Each deck in DECKS runs for idulc_levelup_1 (its extracted netlist) and for
the kit's sg13g2_LevelUp (the kit's schematic netlist, which signoff cannot
simulate) at the three sign-off corners and at the worst points of the
up-converting cells. The decks are composed as signoff composes a bench, by
idulc.spice, so the figures of idulc_levelup_1 equal those of `signoff sim`.

For the kit's cell, the deck's instance lines name an adapter with the ports
of idulc_levelup_1 that holds one sg13g2_LevelUp, so both cells run the same
deck text. The kit's netlist is included from $PDK_ROOT and never copied.

    python -m idulc.bench --all OUTDIR

Writes OUTDIR/CELL/BENCH/POINT.json, each run in the folder OUTDIR/CELL/
BENCH/POINT/, in a pool of one worker a processor and one thread a run.
Exit 1 when any run fails, naming its point, and 2 on an unreadable input.
"""

import argparse
import itertools
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from idulc import cells, spice
from idulc.cells import CellError
from idulc.spice import SpiceError

ROOT        = cells.ROOT
BENCHES     = ROOT / "benches"
EXTRACTED   = ROOT / "build" / "extracted"
LIMITS_FILE = ROOT / "signoff" / "central.limits.toml"
DECKS       = ("levelup_1_transient", "levelup_1_lowest_vddl")

CELL        = "idulc_levelup_1"
KIT_CELL    = "sg13g2_LevelUp"
KIT_NETLIST = spice.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
ADAPTER     = "sg13g2_levelup_adapter"

# The kit's ports in its own order, and the port of idulc_levelup_1 on each.
KIT_PORTS = {"vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "Y"}

# A figure's name ends in its unit. Other measures are steps towards one.
UNITS = ("pct", "ps", "uw", "v")


class BenchError(Exception):
    """A deck, limits file or run that the runner cannot use."""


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


def worst_conditions(path=LIMITS_FILE, decks=DECKS):
    """(corner name, VDDH values, temperatures) of the rows of DECKS that have an `at`.

    The worst points are read from the locked limits, so that no value is
    typed twice. Every such row must name the same corner and conditions.
    """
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

    found = set()
    for row in chosen:
        at, corners = row["at"], row.get("corners", [])
        if not isinstance(at, dict) or sorted(at) != ["temp", "vddh"] or len(corners) != 1:
            raise BenchError(f"{file}: row {row.get('name')} needs one corner and at = {{vddh, temp}}")
        try:
            found.add((corners[0], tuple(map(float, at["vddh"])), tuple(map(float, at["temp"]))))
        except (TypeError, ValueError):
            raise BenchError(f"{file}: row {row.get('name')} has an at that is not numbers") from None
    if len(found) != 1:
        raise BenchError(f"{file}: the worst rows of {', '.join(decks)} name different conditions")
    return found.pop()


def points(corners_path=cells.CORNERS_FILE, limits_path=LIMITS_FILE):
    """The sign-off corners, then the worst points."""
    corners = cells.corners(corners_path)
    found = [Point(corner.name, corner, corner.vddh, corner.temp) for corner in corners]

    name, vddhs, temps = worst_conditions(limits_path)
    base = next((corner for corner in corners if corner.name == name), None)
    if base is None:
        raise BenchError(f"the worst rows name the corner {name}, which is not in {corners_path}")
    for vddh, temp in itertools.product(vddhs, temps):
        found.append(Point(point_name(base, vddh, temp), base, vddh, temp))
    return found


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


def cell_ports():
    """The ports of idulc_levelup_1 in its netlist's order: its pins, then the supplies."""
    return [pin.name for pin in cells.cell(CELL).pins] + list(cells.SUPPLIES)


def kit_ports(path=KIT_NETLIST):
    """The ports of sg13g2_LevelUp in the kit's netlist."""
    file = Path(path)
    if not file.is_file():
        raise BenchError(f"the kit's netlist is not at {file}")
    found = re.findall(rf"(?im)^\.subckt\s+{KIT_CELL}\s+(.*)$", file.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{file} defines {KIT_CELL} {len(found)} times")
    return found[0].split()


def adapter(path=KIT_NETLIST):
    """A subcircuit with the ports of idulc_levelup_1 that holds one sg13g2_LevelUp."""
    ports = kit_ports(path)
    if [port.lower() for port in ports] != list(KIT_PORTS):
        raise BenchError(f"{KIT_CELL} has the ports {' '.join(ports)}, not {' '.join(KIT_PORTS)}")
    nets = [KIT_PORTS[port.lower()] for port in ports]
    return [f"* {KIT_CELL} on the ports of {CELL}",
            f".subckt {ADAPTER} {' '.join(cell_ports())}",
            f"XKIT {' '.join(nets)} {KIT_CELL}",
            f".ends {ADAPTER}"]


def kit_deck(deck, path=KIT_NETLIST):
    """DECK with each instance of idulc_levelup_1 on the adapter, which follows the title."""
    lines = deck.split("\n")
    instance = re.compile(rf"(?i)^(\s*x\S*\s.*\s){CELL}(\s*)$")
    changed = []
    for line in lines[1:]:
        match = instance.match(line)
        changed.append(f"{match[1]}{ADAPTER}{match[2]}" if match else line)

    left = [line for line in changed if not line.lstrip().startswith("*") and re.search(rf"(?i)\b{CELL}\b", line)]
    if left:
        raise BenchError(f"the deck names {CELL} where the adapter can't take its place: {left[0].strip()}")
    if changed == lines[1:]:
        raise BenchError(f"the deck instantiates no {CELL}")
    return "\n".join([lines[0], *adapter(path), *changed])


def netlist(cell):
    """The netlist that a run of CELL includes."""
    if cell == CELL:
        return EXTRACTED / f"{CELL}.spice"
    if cell == KIT_CELL:
        return KIT_NETLIST
    raise BenchError(f"no bench runs the cell {cell}")


def compose(cell, bench, point):
    """The whole deck of BENCH for CELL at POINT, and the names of its figures."""
    path = deck_path(bench)
    if not path.is_file():
        raise BenchError(f"the deck of bench {bench} is not at {path}")
    deck = path.read_text()
    names = figure_names(deck)
    if cell == KIT_CELL:
        deck = kit_deck(deck)
    file = netlist(cell)
    if not file.is_file():
        raise BenchError(f"the netlist of {cell} is not at {file}")
    text = spice.compose(point.corner, deck, [file], temp=point.temp, vddh=point.vddh,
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

    def __str__(self):
        return f"{self.cell} {self.bench} {self.point.name}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run(job):
    """Run JOB and write its JSON. Returns its figures."""
    job.result.unlink(missing_ok=True)
    text, names = compose(job.cell, job.bench, job.point)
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


def jobs(outdir, point_list):
    """Every cell, bench and point, the long sweeps first so that the pool ends together."""
    order = sorted(DECKS, key=lambda bench: bench != "levelup_1_lowest_vddl")
    return [Job(cell, bench, point, Path(outdir))
            for bench in order for cell in (CELL, KIT_CELL) for point in point_list]


def workers():
    return len(os.sched_getaffinity(0))


def run_all(outdir):
    """Run every job in a pool. Returns the number of failed runs."""
    all_jobs = jobs(outdir, points())
    failures = []
    with ProcessPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run, job): job for job in all_jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                figures = future.result()
            except Exception as error:
                # A crash of a run is a failure of that point like any other.
                failures.append(job)
                print(f"bench: FAIL {job}: {error}", flush=True)
                continue
            print(f"bench: {job}: " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items()), flush=True)

    print(f"bench: runs {len(all_jobs)}, failed {len(failures)}, workers {workers()}, output {outdir}")
    return len(failures)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m idulc.bench", description="Runs the level-up benches on both cells.")
    parser.add_argument("--all", action="store_true", required=True, help="every cell, bench and point")
    parser.add_argument("outdir", type=Path)
    options = parser.parse_args(arguments)
    try:
        return 1 if run_all(options.outdir) else 0
    except (BenchError, CellError, SpiceError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
