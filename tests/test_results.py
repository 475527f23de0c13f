# ----------------------------------------------------------------------------
# test_results.py  Figures and run times read from a signoff run
# ----------------------------------------------------------------------------
# tests/cases/results/run holds a signoff run folder of three runs of the
# level-up transient bench, each with a log written for these tests.

import shutil
from pathlib import Path

import pytest

from idulc import cells, results
from idulc.results import ResultsError

CASES = Path(__file__).parent / "cases" / "results"
RUN   = CASES / "run"
DECK  = CASES / "small.sp"
BENCH = "levelup_1_transient"
HOT   = "slow_1p08V_3p00V_125C_temp_125_vddh_3.6"
COLD  = "slow_1p08V_3p00V_125C_temp_-40_vddh_3.6"


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_a_corner_folder_is_its_corner():
    corner, conditions = results.point_of("typ_1p20V_3p30V_25C")
    assert (corner.name, conditions) == ("typ_1p20V_3p30V_25C", {})


def test_a_worst_folder_gives_its_conditions():
    corner, conditions = results.point_of(COLD)
    assert (corner.name, conditions) == ("slow_1p08V_3p00V_125C", {"temp": -40.0, "vddh": 3.6})


@pytest.mark.parametrize("name", ["nokit_1p20V_25C", "slow_1p08V_3p00V_125C_temp", "slow_1p08V_3p00V_125C_temp_hot",
                                  "slow_1p08V_3p00V_125C_vbb_0.3"])
def test_an_unknown_folder_fails(name):
    with pytest.raises(ResultsError, match="names no corner and conditions"):
        results.point_of(name)


def test_a_deck_names_its_one_cell():
    assert results.cell_of(DECK.read_text()) == "idulc_levelup_1"
    with pytest.raises(ResultsError, match="instantiates 0 cells"):
        results.cell_of("title\nXDUT a y nokit_cell\n")
    with pytest.raises(ResultsError, match="instantiates 2 cells"):
        results.cell_of("title\nX1 a y idulc_levelup_1\nX2 a y idulc_leveldown_1\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_every_point_is_read_with_its_conditions():
    found = results.results(BENCH, RUN, deck=DECK)
    assert sorted(found) == [COLD, HOT, "typ_1p20V_3p30V_25C"]
    hot = found[HOT]
    assert (hot["cell"], hot["corner"], hot["process"], hot["vddl"], hot["vddh"], hot["temp"]) == \
        ("idulc_levelup_1", "slow_1p08V_3p00V_125C", "ss", 1.08, 3.6, 125.0)
    assert hot["figures"] == {"rise_ps": 737.39, "power_uw": 130.2}
    assert found["typ_1p20V_3p30V_25C"]["vddh"] == cells.corner("typ_1p20V_3p30V_25C").vddh


def test_one_point_alone():
    assert results.one(BENCH, COLD, RUN, deck=DECK)["figures"]["rise_ps"] == 537.751


def test_a_run_at_another_temperature_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / BENCH / HOT / "run.log"
    log.write_text(log.read_text().replace("TEMP = 125.000000", "TEMP = 25.000000"))
    with pytest.raises(ResultsError, match="ran at 25 C, not 125 C"):
        results.one(BENCH, HOT, run, deck=DECK)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("power_uw            =  1.302000e+02\n", ""), "printed no figure power_uw"),
    (lambda text: text.replace("1.302000e+02", "1.30e+02x"),                 "the figure power_uw is garbled"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, change, message):
    run = copy_run(tmp_path)
    log = run / "spec" / BENCH / HOT / "run.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(ResultsError, match=message):
        results.results(BENCH, run, deck=DECK)


def test_a_missing_log_or_bench_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / BENCH / HOT / "run.log").unlink()
    with pytest.raises(ResultsError, match="no run log in"):
        results.results(BENCH, run, deck=DECK)
    with pytest.raises(ResultsError, match="no run of bench leveldown_1_transient"):
        results.results("leveldown_1_transient", run, deck=DECK)
    shutil.copytree(run / "spec" / BENCH, run / "spec" / "nokit_bench")
    with pytest.raises(ResultsError, match="the deck of bench nokit_bench is not at"):
        results.one("nokit_bench", COLD, run)


# ----------------------------------------------------------------------------
# Run times
# ----------------------------------------------------------------------------

def test_seconds_is_the_last_elapsed_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 2.5 \nTotal elapsed time (seconds) = 7.25 \n")
    assert results.seconds(log) == 7.25


def test_times_put_the_longest_first_in_either_order(tmp_path):
    found = results.times([RUN])
    assert [(folder.name, spent) for folder, spent in found] == [(COLD, 41.2), ("typ_1p20V_3p30V_25C", 38.514), (HOT, 12.75)]
    run = copy_run(tmp_path)
    log = run / "spec" / BENCH / HOT / "run.log"
    log.write_text(log.read_text().replace("= 12.75", "= 99.5"))
    assert [folder.name for folder, _ in results.times([run])] == [HOT, COLD, "typ_1p20V_3p30V_25C"]


def test_a_log_without_time_or_a_folder_without_runs_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / BENCH / HOT / "run.log"
    log.write_text(log.read_text().replace("Total elapsed time", "Total time"))
    with pytest.raises(ResultsError, match="gives no elapsed time"):
        results.times([run])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ResultsError, match="no ngspice run below"):
        results.times([tmp_path / "empty"])
    with pytest.raises(ResultsError, match="no run folder"):
        results.times([tmp_path / "nothing"])


def test_the_command_prints_each_run_and_the_sum(capsys):
    assert results.main(["--times", str(RUN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and lines[0].startswith("ngspice     41.2 s") and lines[-1].endswith("in 3 runs")
    assert results.main(["--times"]) == 2


def test_the_command_shows_a_relative_folder_from_the_root(capsys, monkeypatch):
    monkeypatch.chdir(CASES.parent.parent.parent)
    assert results.main(["--times", "tests/cases/results/run"]) == 0
    assert "tests/cases/results/run/spec/" in capsys.readouterr().out
