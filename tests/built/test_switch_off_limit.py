# ----------------------------------------------------------------------------
# test_switch_off_limit.py  Switch-off charge and current within their limits
# ----------------------------------------------------------------------------
# The limits of the idulc Library Description, section 5.4, on what a mode
# change draws from the input whose switch it opens, at every corner.

import json
from pathlib import Path

import pytest

from idulc import bench, cells

ROOT   = Path(__file__).resolve().parent.parent.parent
CELL   = "idulc_universal_1"
BENCH  = "universal_1_mode_change"
FOLDER = ROOT / "build" / "bench" / CELL / BENCH
LIMITS = {key.split(".")[1]: limit for key, limit in bench.OWN_LIMITS.items() if key.startswith(f"{BENCH}.")}


def figures(corner):
    path = FOLDER / f"{corner}.json"
    assert path.is_file(), f"{path} is missing; run make benches"
    return json.loads(path.read_text())["figures"]


def test_every_switch_off_figure_has_a_limit():
    assert sorted(LIMITS) == ["ah_switch_off_fc", "ah_switch_off_peak_ua", "al_switch_off_fc", "al_switch_off_peak_ua"]


@pytest.mark.parametrize("corner", [corner.name for corner in cells.corners()])
@pytest.mark.parametrize("name", sorted(LIMITS))
def test_switch_off_within_its_limit(corner, name):
    found = figures(corner)
    assert name in found, f"{BENCH} at {corner} printed no {name}"
    assert found[name] <= LIMITS[name], f"{name} is {found[name]:.4g} at {corner}, over its limit of {LIMITS[name]:g}"
