# ----------------------------------------------------------------------------
# test_bench_agrees.py  Runner's figures against signoff's on one point
# ----------------------------------------------------------------------------
"""The bench runner's output is whole, and agrees with `signoff sim`.

signoff simulates the transient bench of idulc_levelup_1 at one worst point,
slow models with VDDH 3.6 V at 125 C, into build/signoff/benchwork, and its
spec/values.csv must give the runner's figure for every row of that bench,
within the six digits that the file prints. The worst point is the one
where the runner changes both VDDH and temperature from the corner's.
"""

import csv
import json
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from idulc import bench, cells

ROOT    = Path(__file__).resolve().parent.parent.parent
OUTPUT  = ROOT / "build" / "bench"
WORK    = ROOT / "build" / "signoff" / "benchwork"
CONFIG  = ROOT / "signoff" / "central.toml"
LIMITS  = ROOT / "signoff" / "central.limits.toml"
BENCH   = "levelup_1_transient"
CORNER  = "slow_1p08V_3p00V_125C"
VDDH    = 3.6
TEMP    = 125.0
DIGITS  = 1e-5


def result(cell, bench_name, point):
    path = OUTPUT / cell / bench_name / f"{point}.json"
    assert path.is_file(), f"{path} is missing: run make benches"
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Whole output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [bench.CELL, bench.KIT_CELL])
@pytest.mark.parametrize("bench_name", bench.DECKS)
def test_every_point_has_every_figure(cell, bench_name):
    names = bench.figure_names(bench.deck_path(bench_name).read_text())
    for point in bench.points():
        record = result(cell, bench_name, point.name)
        assert (record["cell"], record["bench"], record["point"]) == (cell, bench_name, point.name)
        assert (record["vddl"], record["vddh"], record["temp"]) == (point.vddl, point.vddh, point.temp)
        assert (record["corner"], record["process"]) == (point.corner.name, point.corner.process)
        assert record["deck"] == f"benches/{bench_name}.sp"
        assert Path(record["netlist"]).name == bench.netlist(cell).name
        assert sorted(record["figures"]) == sorted(names)


# ----------------------------------------------------------------------------
# Agreement with signoff
# ----------------------------------------------------------------------------

def signoff_values():
    """The rows of spec/values.csv from a `signoff sim` of BENCH at the worst point."""
    command = shutil.which("signoff")
    assert command, "signoff is not installed"
    arguments = [command, "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", CORNER,
                 "--at", f"vddh={VDDH}", "--at", f"temp={TEMP:g}", "--out", str(WORK.relative_to(ROOT)),
                 "-j", str(len(os.sched_getaffinity(0)))]
    start = time.time()
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits 1 when a row is missed, as the cell's 200 fF rise is.
    # A run that could not be read is a missing value below, not an exit code.
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]

    table = WORK / "spec" / "values.csv"
    assert table.is_file() and table.stat().st_mtime >= start - 1, f"signoff sim wrote no {table}"
    with table.open() as file:
        rows = list(csv.DictReader(file))
    assert rows, f"{table} holds no row"
    return rows


def test_runner_agrees_with_signoff_at_the_worst_point():
    figures = {row["name"]: row["figure"].split(".", 1)[1]
               for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"].startswith(f"{BENCH}.")}
    ours = result(bench.CELL, BENCH, bench.point_name(cells.corner(CORNER), VDDH, TEMP))["figures"]

    compared = set()
    for row in signoff_values():
        if row["row"] not in figures:
            continue
        where = re.fullmatch(rf"{CORNER} temp=(\S+) vddh=(\S+)", row["where"])
        assert where and (float(where[1]), float(where[2])) == (TEMP, VDDH), row["where"]
        figure = figures[row["row"]]
        assert float(row["value"]) == pytest.approx(ours[figure], rel=DIGITS), row["row"]
        compared.add(figure)
    assert compared == set(figures.values())
