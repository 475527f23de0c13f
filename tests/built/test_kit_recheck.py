# ----------------------------------------------------------------------------
# test_kit_recheck.py  Kit cells simulated again against the report
# ----------------------------------------------------------------------------
"""One typical point of each kit cell agrees with the committed report.

The re-check simulates sg13g2_LevelUp on levelup_1_transient and the
sg13g2_LevelDown core on leveldown_1_transient at typ_1p20V_3p30V_25C, and
every figure must lie within 1 % of studies/kit_cells/figures.csv (within
the unit's absolute bound near zero). It needs the kit and ngspice, not the
build. A failure after a change of a deck means that `make kit` must make
the report again.
"""

from idulc import bench


def test_kit_cells_agree_with_the_committed_report(tmp_path):
    found = bench.recheck(tmp_path)
    assert list(found) == [job.place for job in bench.recheck_jobs(tmp_path)]
    assert all(found.values())
