# ----------------------------------------------------------------------------
# test_bench_agrees.py  Runner's figures against signoff's on one point
# ----------------------------------------------------------------------------
"""The bench runner composes a deck as signoff composes it.

The runner simulates the transient bench of idulc_levelup_1 at one worst
point, slow models with VDDH 3.6 V at 125 C, and each figure must equal the
one that `signoff run signoff/central.toml` printed at the same point into
its run log under build/signoff/central/spec/, within the six digits that
ngspice prints. The worst point is the one where the runner changes both
VDDH and temperature from the corner's.

signoff's run must be of the netlist and the deck that the runner reads, so
that a run older than either fails by name and not as a difference.
"""

import re
from pathlib import Path

import pytest

from idulc import bench, cells, spice

ROOT    = Path(__file__).resolve().parent.parent.parent
SPEC    = ROOT / "build" / "signoff" / "central" / "spec"
BENCH   = "levelup_1_transient"
CORNER  = "slow_1p08V_3p00V_125C"
VDDH    = 3.6
TEMP    = 125.0
DIGITS  = 1e-5


def statements(text):
    """The lines of TEXT that are neither blank nor comments, stripped."""
    return [line.strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def conditions(deck):
    """(process, VDDL, VDDH, temperature) of signoff's whole DECK, its last value of each."""
    processes    = re.findall(r"(?m)^\.lib \S+cornerMOSlv\.lib mos_(\w+)$", deck)
    temperatures = re.findall(r"(?m)^\.temp (\S+)$", deck)
    vddl         = re.findall(r"(?m)^\.param vdd=(\S+)$", deck)
    vddh         = re.findall(r"(?m)^\.param vddh=(\S+)$", deck)
    if not (processes and temperatures and vddl and vddh):
        return None
    return processes[-1], float(vddl[-1]), float(vddh[-1]), float(temperatures[-1])


def signoff_folder():
    """signoff's run folder of BENCH at the worst point, found by the conditions of its deck."""
    place = SPEC / BENCH
    assert place.is_dir(), f"{place} is missing: run signoff run signoff/central.toml"
    corner = cells.corner(CORNER)
    wanted = (corner.process, corner.vddl, VDDH, TEMP)
    found = [folder for folder in sorted(place.iterdir())
             if folder.name.startswith(CORNER) and (folder / "run.sp").is_file()
             and conditions((folder / "run.sp").read_text()) == wanted]
    assert len(found) == 1, f"{len(found)} run folders of {BENCH} in {place} are at {wanted}"
    return found[0]


def test_runner_agrees_with_signoff_at_the_worst_point(tmp_path):
    folder = signoff_folder()
    names = bench.figure_names(bench.deck_path(BENCH).read_text())

    # Same netlist and deck
    extracted = bench.netlist(bench.CELL)
    assert statements((folder / "cells.spice").read_text()) == statements(extracted.read_text()), \
        f"signoff's run in {folder} is of another netlist than {extracted}: run signoff again"
    deck, run = statements(spice.body(bench.deck_path(BENCH).read_text())), statements((folder / "run.sp").read_text())
    assert any(run[start:start + len(deck)] == deck for start in range(len(run))), \
        f"signoff's run in {folder} is of another deck than {bench.deck_path(BENCH)}: run signoff again"

    # Figures
    theirs = spice.figures((folder / "run.log").read_text(errors="replace"), names, TEMP)
    point = bench.point_named(bench.point_name(cells.corner(CORNER), VDDH, TEMP))
    runner = bench.run(bench.Job(bench.CELL, BENCH, point, tmp_path))
    assert list(runner) == names
    for name in names:
        assert runner[name] == pytest.approx(theirs[name], rel=DIGITS), name
