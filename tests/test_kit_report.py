# ----------------------------------------------------------------------------
# test_kit_report.py  Report of the kit's cells and its re-check
# ----------------------------------------------------------------------------
# No test here runs ngspice. The runs are stand-ins, and the re-check's own
# simulation is tests/built/test_kit_recheck.py.

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from idulc import bench
from idulc.bench import BenchError

TYPICAL = "typ_1p20V_3p30V_25C"
UP      = ("sg13g2_LevelUp", "levelup_1_transient", TYPICAL)
DOWN    = ("sg13g2_LevelDown", "leveldown_1_transient", TYPICAL)
MADE    = bench.Made("make kit", "1234abc", "2026-12-20", "45")

# Stand-in figures of the two re-checked points
RUN = {
    UP:   {"rise_ps": 695.729, "fall_ps": 763.879, "power_uw": 109.432, "y_high_pct": 100.0,
           "y_low_pct": 1.97409e-05},
    DOWN: {"rise_ps": 74.669, "fall_ps": 462.909, "power_uw": 11.1758, "y_high_pct": 100.0,
           "y_low_pct": 0.0},
}


def flat(run):
    """RUN as the report's {(cell, bench, point, figure): value}."""
    return {(*place, name): value for place, figures in run.items() for name, value in figures.items()}


def report(tmp_path, run=RUN, name="figures.csv"):
    """The report of RUN, written into TMP_PATH."""
    path = tmp_path / name
    bench.write_report(path, flat(run), MADE)
    return path


def copy(tmp_path, change=None, drop=None):
    """A copy of the report of RUN with CHANGE, (place, figure, value), set and DROP, (place, figure), left out."""
    lines = report(tmp_path, name="original.csv").read_text().split("\n")
    changed = []
    for line in lines:
        if change and line.startswith(",".join([*change[0], change[1]]) + ","):
            line = ",".join([*change[0], change[1], f"{change[2]:.6g}"])
        if drop and line.startswith(",".join([*drop[0], drop[1]]) + ","):
            continue
        changed.append(line)
    path = tmp_path / "copy.csv"
    path.write_text("\n".join(changed))
    return path


def differences(path, run=RUN):
    return bench.compare(bench.read_report(path), run)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_writer_header_names_the_target_commit_date_and_ngspice(tmp_path):
    lines = report(tmp_path).read_text().split("\n")
    assert lines[1] == "# figures.csv  The kit's cells on the idulc bench decks"
    assert lines[0] == lines[2] == "# " + "-" * 76
    assert lines[3:7] == ["# Made by   make kit", "# Commit    1234abc", "# Date      2026-12-20", "# ngspice   45"]
    header = lines[:lines.index("cell,bench,point,figure,value")]
    assert all(line.startswith("#") for line in header)


def test_writer_puts_one_figure_a_line_with_six_significant_digits(tmp_path):
    path = tmp_path / "figures.csv"
    bench.write_report(path, {(*UP, "rise_ps"): 695.7291234, (*UP, "y_low_pct"): 1.974087e-05,
                              (*UP, "y_high_pct"): 100.0}, MADE)
    lines = path.read_text().split("\n")
    assert lines[-5:] == ["cell,bench,point,figure,value",
                          "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729",
                          "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,y_low_pct,1.97409e-05",
                          "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,y_high_pct,100",
                          ""]


def test_report_reads_back_as_written(tmp_path):
    assert bench.read_report(report(tmp_path)) == flat(RUN)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_writer_refuses_a_value_that_is_not_finite(tmp_path, value):
    path = tmp_path / "figures.csv"
    with pytest.raises(BenchError, match="which the report can't hold"):
        bench.write_report(path, {(*UP, "rise_ps"): value}, MADE)
    assert not path.exists()


def test_made_now_names_make_kit_and_a_date(monkeypatch):
    monkeypatch.setattr(bench, "ngspice_version", lambda: "45")
    made = bench.made_now()
    assert (made.target, made.ngspice) == ("make kit", "45")
    assert re.fullmatch(r"\d{4}-\d\d-\d\d", made.date)
    assert re.fullmatch(r"[0-9a-f]{7,}( and uncommitted changes)?", made.commit)


# ----------------------------------------------------------------------------
# Commit and ngspice version
# ----------------------------------------------------------------------------

def git(folder, *arguments):
    done = subprocess.run(["git", "-c", "user.name=idulc", "-c", "user.email=idulc@localhost", *arguments],
                          cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture
def repository(tmp_path):
    """A repository with one committed file in each source folder and in doc/."""
    git(tmp_path, "init", "-q")
    for folder in ("cells", "benches", "idulc", "doc"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "file.txt").write_text("committed\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "sources")
    return tmp_path


def test_commit_of_clean_sources_is_the_short_head(repository):
    assert bench.commit(repository) == git(repository, "rev-parse", "--short", "HEAD")


@pytest.mark.parametrize("folder", ["cells", "benches", "idulc"])
@pytest.mark.parametrize("change", ["edited", "added"])
def test_commit_names_uncommitted_changes_in_the_sources(repository, folder, change):
    name = "file.txt" if change == "edited" else "new.txt"
    (repository / folder / name).write_text("changed\n")
    assert bench.commit(repository) == git(repository, "rev-parse", "--short", "HEAD") + " and uncommitted changes"


def test_commit_ignores_changes_outside_the_sources(repository):
    (repository / "doc" / "file.txt").write_text("changed\n")
    assert bench.commit(repository) == git(repository, "rev-parse", "--short", "HEAD")


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(BenchError, match="git names no commit"):
        bench.commit(tmp_path)


def test_ngspice_version_comes_from_its_banner():
    banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n******\n"
    assert bench.ngspice_version(banner) == "45"


@pytest.mark.parametrize("banner", ["", "** ngspice : Circuit level simulation program\n",
                                    "** ngspice-44 : one\n** ngspice-45 : another\n"])
def test_banner_without_a_single_version_fails(banner):
    with pytest.raises(BenchError, match="names no single version"):
        bench.ngspice_version(banner)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="the report is not at"):
        bench.read_report(tmp_path / "figures.csv")


ROW = "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729"


@pytest.mark.parametrize("line", [
    "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,695.729",
    "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729,ps",
    "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,fast",
    "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729 ps",
    "sg13g2_LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695_729",
    "sg13g2_LevelUp, levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729",
    "sg13g2 LevelUp,levelup_1_transient,typ_1p20V_3p30V_25C,rise_ps,695.729",
    "# a comment among the figures",
    "",
])
def test_line_that_is_not_understood_fails(tmp_path, line):
    path = report(tmp_path)
    path.write_text(path.read_text() + line + "\n" + ROW.replace("rise_ps", "fall_ps") + "\n")
    with pytest.raises(BenchError, match=r"figures.csv, line \d+: not understood"):
        bench.read_report(path)


@pytest.mark.parametrize("columns", ["cell,bench,point,value,figure", "cell;bench;point;figure;value", ""])
def test_report_without_its_columns_line_fails(tmp_path, columns):
    path = tmp_path / "figures.csv"
    path.write_text(f"# header\n{columns}\n{ROW}\n")
    with pytest.raises(BenchError, match="line 2: not understood where the columns"):
        bench.read_report(path)


def test_duplicate_key_fails(tmp_path):
    path = report(tmp_path)
    path.write_text(path.read_text() + ROW.replace("695.729", "695.730") + "\n")
    with pytest.raises(BenchError, match=f"{' '.join(UP)} rise_ps is given twice"):
        bench.read_report(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "Infinity", "1e999"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    path = tmp_path / "figures.csv"
    path.write_text(f"cell,bench,point,figure,value\n{ROW.replace('695.729', value)}\n")
    with pytest.raises(BenchError, match="line 2: .* rise_ps is .*, not a finite value"):
        bench.read_report(path)


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("# header\ncell,bench,point,figure,value\n")
    with pytest.raises(BenchError, match="holds no figure"):
        bench.read_report(path)


# ----------------------------------------------------------------------------
# Comparison with the report
# ----------------------------------------------------------------------------
# The copy's value is set so that the run's value lies SHARE of the copy's
# value above or below it.

def off_by(place, name, share):
    return (place, name, RUN[place][name] / (1 + share))


def test_the_report_of_the_run_itself_agrees(tmp_path):
    assert differences(report(tmp_path)) == []


@pytest.mark.parametrize("share", [0.0101, -0.0101], ids=["above", "below"])
@pytest.mark.parametrize("place, name", [(UP, "rise_ps"), (UP, "power_uw"), (DOWN, "fall_ps"), (DOWN, "y_high_pct")])
def test_figure_just_over_1_percent_off_fails(tmp_path, place, name, share):
    found = differences(copy(tmp_path, change=off_by(place, name, share)))
    assert len(found) == 1
    assert found[0].startswith(f"{' '.join(place)} {name}: ") and "in the report, more than" in found[0]


@pytest.mark.parametrize("share", [0.0099, -0.0099], ids=["above", "below"])
@pytest.mark.parametrize("place, name", [(UP, "rise_ps"), (UP, "power_uw"), (DOWN, "fall_ps"), (DOWN, "y_high_pct")])
def test_figure_just_under_1_percent_off_agrees(tmp_path, place, name, share):
    assert differences(copy(tmp_path, change=off_by(place, name, share))) == []


# Near zero the bound is absolute: 0.01 % of the supply for a swing.

@pytest.mark.parametrize("place", [UP, DOWN], ids=["small", "zero"])
@pytest.mark.parametrize("step, agrees", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_swing_near_zero_compares_within_its_absolute_bound(place, step, agrees, tmp_path):
    run = {place: RUN[place] | {"y_low_pct": RUN[place]["y_low_pct"] + step}}
    found = differences(report(tmp_path), run)
    assert (found == []) is agrees, found


def test_absolute_bounds_cover_every_unit():
    assert set(bench.NEAR_ZERO) == set(bench.UNITS)


def test_figure_without_a_unit_fails():
    with pytest.raises(BenchError, match="the figure rise_delay has no unit"):
        bench.compare({(*UP, "rise_delay"): 1.0}, {UP: {"rise_delay": 1.0}})


def test_figure_missing_from_the_report_fails(tmp_path):
    found = differences(copy(tmp_path, drop=(DOWN, "power_uw")))
    assert found == [f"{' '.join(DOWN)} power_uw: printed by the run, but missing from the report"]


def test_figure_that_the_run_did_not_print_fails(tmp_path):
    run = {UP: RUN[UP], DOWN: {name: value for name, value in RUN[DOWN].items() if name != "fall_ps"}}
    found = differences(report(tmp_path), run)
    assert found == [f"{' '.join(DOWN)} fall_ps: in the report, but the run printed no such figure"]


def test_point_missing_from_the_report_fails_for_each_figure(tmp_path):
    path = report(tmp_path, run={UP: RUN[UP]})
    found = differences(path)
    assert len(found) == len(RUN[DOWN])
    assert all("missing from the report" in line for line in found)


def test_points_that_the_run_did_not_reach_are_not_compared(tmp_path):
    slow = ("sg13g2_LevelUp", "levelup_1_transient", "slow_1p08V_3p00V_125C")
    path = report(tmp_path, run=RUN | {slow: {"rise_ps": 1546.12}})
    assert differences(path) == []


# ----------------------------------------------------------------------------
# Re-check
# ----------------------------------------------------------------------------

def test_recheck_runs_the_typical_point_of_each_kit_cell(tmp_path):
    found = bench.recheck_jobs(tmp_path)
    assert [job.place for job in found] == [UP, DOWN]
    assert all(job.point.named and job.outdir == tmp_path for job in found)
    kits = {entry.kit: entry.decks for entry in bench.BENCHED if entry.kit}
    assert {job.cell for job in found} == set(kits)
    assert all(job.bench in kits[job.cell] for job in found)


def stand_in(run, failures=()):
    """simulate() that gives RUN's figures of each job, and fails the jobs of FAILURES by place."""
    def simulate(job_list, limit=None):
        return ({job.place: run[job.place] for job in job_list if job.place not in failures},
                [job for job in job_list if job.place in failures])
    return simulate


def test_recheck_of_a_run_equal_to_the_report_gives_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", stand_in(RUN))
    assert bench.recheck(tmp_path / "kit", report(tmp_path)) == RUN


def test_recheck_names_each_difference(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", stand_in(RUN))
    path = copy(tmp_path, change=off_by(UP, "fall_ps", 0.0101))
    with pytest.raises(BenchError, match=r"differ from .*copy.csv:\n  sg13g2_LevelUp levelup_1_transient "
                                         r"typ_1p20V_3p30V_25C fall_ps: 763.879 in the run"):
        bench.recheck(tmp_path / "kit", path)


def test_recheck_names_a_run_that_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", stand_in(RUN, failures=(DOWN,)))
    with pytest.raises(BenchError, match="could not run sg13g2_LevelDown leveldown_1_transient typ_1p20V_3p30V_25C"):
        bench.recheck(tmp_path / "kit", report(tmp_path))


def test_recheck_without_a_report_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda job_list, limit=None: pytest.fail("simulated without a report"))
    with pytest.raises(BenchError, match="the report is not at"):
        bench.recheck(tmp_path / "kit", tmp_path / "figures.csv")


# ----------------------------------------------------------------------------
# Runner and report
# ----------------------------------------------------------------------------

def every_job_run(job_list, limit=None):
    """simulate() that gives each job the figures 1, 2, ... in the order of its deck."""
    return ({job.place: {name: float(number) for number, name in
                         enumerate(bench.figure_names(bench.deck_path(job.bench).read_text()), 1)}
             for job in job_list}, [])


def test_runner_writes_every_figure_in_the_order_of_the_jobs(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", every_job_run)
    monkeypatch.setattr(bench, "made_now", lambda: MADE)
    path = tmp_path / "kit_cells" / "figures.csv"
    assert bench.main(["--kit", str(tmp_path / "kit"), "--report", str(path)]) == 0

    figures = bench.read_report(path)
    jobs = bench.jobs(tmp_path / "kit", bench.points())
    expected = [(*job.place, name) for job in jobs for name in every_job_run([job])[0][job.place]]
    assert list(figures) == expected
    assert list(figures.values())[:2] == [1.0, 2.0]


def test_failed_run_leaves_the_report_as_it_was(tmp_path, monkeypatch, capsys):
    def one_fails(job_list, limit=None):
        found, _ = every_job_run(job_list)
        return {place: figures for place, figures in found.items() if place != UP}, \
               [job for job in job_list if job.place == UP]

    monkeypatch.setattr(bench, "simulate", one_fails)
    monkeypatch.setattr(bench, "made_now", lambda: MADE)
    path = report(tmp_path)
    before = path.read_text()
    assert bench.main(["--kit", str(tmp_path / "kit"), "--report", str(path)]) == 1
    assert path.read_text() == before
    assert "is left as it was, because 1 runs failed" in capsys.readouterr().out


@pytest.mark.parametrize("workers", ["0", "-1", "two", "1.5"])
def test_workers_must_be_a_whole_number_of_at_least_one(tmp_path, workers):
    with pytest.raises(SystemExit):
        bench.main(["--kit", "--workers", workers, str(tmp_path)])


@pytest.mark.parametrize("limit, expected", [(None, "all"), (1, 1), (10_000, "all")])
def test_workers_are_the_processors_up_to_the_limit(limit, expected):
    processors = len(os.sched_getaffinity(0))
    assert bench.workers(limit) == (processors if expected == "all" else expected)


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

def test_committed_report_holds_every_figure_of_every_kit_run():
    figures = bench.read_report(bench.REPORT)
    expected = {(*job.place, name) for job in bench.jobs(Path("kit"), bench.points())
                for name in bench.figure_names(bench.deck_path(job.bench).read_text())}
    assert set(figures) == expected, "the decks print other figures than the report holds: run make kit"


@pytest.mark.parametrize("share, agrees", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_copy_of_the_committed_report_with_its_level_up_rise_off(tmp_path, share, agrees):
    figures = bench.read_report(bench.REPORT)
    run = {place: {key[3]: value for key, value in figures.items() if key[:3] == place} for place in (UP, DOWN)}
    line = ",".join([*UP, "rise_ps", f"{run[UP]['rise_ps']:.6g}"])
    changed = ",".join([*UP, "rise_ps", f"{run[UP]['rise_ps'] / (1 + share):.6g}"])
    path = tmp_path / "figures.csv"
    path.write_text(bench.REPORT.read_text().replace(line + "\n", changed + "\n"))

    found = bench.compare(bench.read_report(path), run)
    assert [line.split(":")[0] for line in found] == ([] if agrees else [f"{' '.join(UP)} rise_ps"])


def test_committed_report_names_its_run():
    lines = bench.REPORT.read_text().split("\n")
    assert lines[3] == "# Made by   make kit"
    assert re.fullmatch(r"# Commit    [0-9a-f]{7,}( and uncommitted changes)?", lines[4])
    assert re.fullmatch(r"# Date      \d{4}-\d\d-\d\d", lines[5])
    assert re.fullmatch(r"# ngspice   \S+", lines[6])
