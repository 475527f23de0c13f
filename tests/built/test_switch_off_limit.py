# ----------------------------------------------------------------------------
# test_switch_off_limit.py  Switch-off charge and current within their limits
# ----------------------------------------------------------------------------
# The limits of the idulc Library Description, section 5.4, on what a mode
# change draws from the input whose switch it opens, at every corner.

import pytest

from idulc import bench, cells, results

BENCH  = "universal_1_mode_change"
LIMITS = {key.split(".")[1]: limit for key, limit in bench.OWN_LIMITS.items() if key.startswith(f"{BENCH}.")}


def figures(corner):
    return results.one(BENCH, corner)["figures"]


def test_every_switch_off_figure_has_a_limit():
    assert sorted(LIMITS) == ["ah_switch_off_fc", "ah_switch_off_peak_ua", "al_switch_off_fc", "al_switch_off_peak_ua"]


@pytest.mark.parametrize("corner", [corner.name for corner in cells.corners()])
@pytest.mark.parametrize("name", sorted(LIMITS))
def test_switch_off_within_its_limit(corner, name):
    found = figures(corner)
    assert name in found, f"{BENCH} at {corner} printed no {name}"
    assert found[name] <= LIMITS[name], f"{name} is {found[name]:.4g} at {corner}, over its limit of {LIMITS[name]:g}"
