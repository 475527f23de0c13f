# ----------------------------------------------------------------------------
# results.py  Bench figures and run times of a signoff run
# ----------------------------------------------------------------------------
"""Reads the figures that `signoff run` printed in its spec check, so that
the datasheets and the tests of what was built take every bench figure from
the one run that judged it. signoff leaves each bench run in
build/signoff/NAME/spec/BENCH/POINT/run.log, where POINT is a corner, or a
corner followed by the conditions of a row's `at` as _KEY_VALUE pairs.

Each result is a dict with the keys cell, bench, point, corner, process,
vddl, vddh, temp, netlist, deck and figures, the record that the datasheet
writer reads.

    python -m idulc.results --times build/signoff/central build/char/work

prints the run folder and the ngspice seconds of every run below each folder.
"""

import re
import sys
from pathlib import Path

from idulc import bench, cells, spice
from idulc.spice import NUMBER, SpiceError

ROOT    = cells.ROOT
SIGNOFF = ROOT / "build" / "signoff" / "central"
TIME    = re.compile(rf"^Total elapsed time \(seconds\) = ({NUMBER})\s*$", re.M)


class ResultsError(Exception):
    """A run folder, log or figure that can't be read."""


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def point_of(folder_name, corner_list=None):
    """(corner, {condition: value}) of a signoff run folder's name."""
    corner_list = cells.corners() if corner_list is None else corner_list
    for corner in sorted(corner_list, key=lambda one: -len(one.name)):
        if folder_name == corner.name:
            return corner, {}
        if folder_name.startswith(corner.name + "_"):
            words = folder_name[len(corner.name) + 1:].split("_")
            if len(words) % 2:
                break
            try:
                conditions = {key: float(value) for key, value in zip(words[::2], words[1::2])}
            except ValueError:
                break
            if not set(conditions) <= {"temp", "vddh", "vdd"}:
                break
            return corner, conditions
    raise ResultsError(f"the run folder {folder_name} names no corner and conditions of the corners file")


def cell_of(deck_text):
    """The one idulc cell that a deck instantiates."""
    found = {word for line in deck_text.split("\n") if re.match(r"(?i)\s*x", line)
             for word in line.split()[-1:] if word in cells.CELLS}
    if len(found) != 1:
        raise ResultsError(f"the deck instantiates {len(found)} cells of the cell table, not one")
    return found.pop()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def result(folder, bench_name, corner_list=None, deck=None):
    """The result record of one run folder of BENCH_NAME, whose deck is DECK or that of benches/."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ResultsError(f"no run log in {folder}")
    deck = bench.deck_path(bench_name) if deck is None else Path(deck)
    if not deck.is_file():
        raise ResultsError(f"the deck of bench {bench_name} is not at {deck}")
    deck_text = deck.read_text()
    corner, conditions = point_of(folder.name, corner_list)
    temp = conditions.get("temp", corner.temp)
    try:
        figures = spice.figures(log.read_text(errors="replace"), bench.figure_names(deck_text), temp)
    except (SpiceError, bench.BenchError) as error:
        raise ResultsError(f"{log}: {error}") from None
    return {"cell":    cell_of(deck_text),
            "bench":   bench_name,
            "point":   folder.name,
            "corner":  corner.name,
            "process": corner.process,
            "vddl":    conditions.get("vdd", corner.vddl),
            "vddh":    conditions.get("vddh", corner.vddh),
            "temp":    temp,
            "netlist": "the extracted netlist of signoff's run",
            "deck":    str(deck.relative_to(ROOT)) if deck.is_relative_to(ROOT) else str(deck),
            "figures": figures}


def one(bench_name, point, run=SIGNOFF, corner_list=None, deck=None):
    """The result record of BENCH_NAME at POINT, a run folder's name, in the signoff run folder RUN."""
    return result(Path(run) / "spec" / bench_name / point, bench_name, corner_list, deck)


def results(bench_name, run=SIGNOFF, corner_list=None, deck=None):
    """{point: result} of every run of BENCH_NAME in the signoff run folder RUN."""
    place = Path(run) / "spec" / bench_name
    folders = sorted(path for path in place.glob("*") if path.is_dir()) if place.is_dir() else []
    if not folders:
        raise ResultsError(f"no run of bench {bench_name} in {place}")
    return {folder.name: result(folder, bench_name, corner_list, deck) for folder in folders}


# ----------------------------------------------------------------------------
# Run times
# ----------------------------------------------------------------------------

def seconds(log):
    """The seconds of the ngspice run of LOG, the last elapsed time that it printed.

    ngspice prints its elapsed time at the end of a deck with no control
    section, and a control section prints it with `rusage everything`. A run
    has one thread, so on a core of its own this is its CPU time.
    """
    text = Path(log).read_text(errors="replace")
    found = [float(value) for value in TIME.findall(text)]
    if not found:
        raise ResultsError(f"{log} gives no elapsed time; a deck with a control section ends it with rusage everything")
    return found[-1]


def times(folders):
    """[(run folder, seconds)] of every run.log below FOLDERS, the longest first."""
    found = []
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise ResultsError(f"no run folder {folder}")
        logs = sorted(folder.rglob("run.log"))
        if not logs:
            raise ResultsError(f"no ngspice run below {folder}")
        found += [(log.parent, seconds(log)) for log in logs]
    return sorted(found, key=lambda pair: -pair[1])


def main(arguments):
    if len(arguments) < 2 or arguments[0] != "--times":
        print("usage: python -m idulc.results --times FOLDER ...", file=sys.stderr)
        return 2
    try:
        found = times(arguments[1:])
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for folder, spent in found:
        shown = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
        print(f"ngspice {spent:8.1f} s  {shown}")
    print(f"ngspice {sum(spent for _, spent in found):8.1f} s  in {len(found)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
