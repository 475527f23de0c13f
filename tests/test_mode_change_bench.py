# ----------------------------------------------------------------------------
# test_mode_change_bench.py  Mode-change deck of the universal converter on stand-ins
# ----------------------------------------------------------------------------
# The deck runs on a behavioural stand-in of idulc_universal_1 whose figures
# follow by hand from the parameters that a test writes beside it. The
# select sequence, the cases and their wiring are read from the deck and
# checked against the architecture, section 4.3, and the design review's
# finding M2, so that neither the deck's case list nor its arithmetic is
# taken on trust. Each run of ngspice checks every figure at once.

import ast
import itertools
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from idulc import cells, spice
from idulc.spice import SpiceError

import deck_lines

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "bench"
DECK      = ROOT / "benches" / "universal_1_mode_change.sp"
SCHEMATIC = ROOT / "cells" / "idulc_universal_1" / "schematic.py"
LIMITS    = ROOT / "signoff" / "central.limits.toml"
STAND_IN  = CASES / "universal_mode_change_cell.spice"
BENCH     = "universal_1_mode_change"
CELL      = "idulc_universal_1"
TYPICAL   = cells.corner("typ_1p20V_3p30V_25C")

FIGURES = ["al_switch_off_fc", "ah_switch_off_fc", "al_switch_off_peak_ua", "ah_switch_off_peak_ua",
           "yh_glitch_pct", "yl_glitch_pct"]

# Modes as the select code S1 S0, and the input that each mode's switch passes
UP, DOWN = "10", "01"
PASSED   = {"al": UP, "ah": DOWN}

# The limits that the Library Description proposes for the switch-off figures.
# A locked row of a figure takes the place of its value here.
PROPOSED = {"al_switch_off_fc": 7, "ah_switch_off_fc": 35, "al_switch_off_peak_ua": 30, "ah_switch_off_peak_ua": 55}

# Stand-in constants, from tests/cases/bench/universal_mode_change_cell.spice
LAG      = 0.5e-9
HOLD_LAG = 0.1e-9
DRIVE    = 100.0
PULL     = 100e3
RAMP     = 0.25e-9
FIRST    = {"al": 50e-9, "ah": 50e-9}
LAST     = {"al": 150e-9, "ah": 130e-9}


def deck_text():
    return DECK.read_text()


def limit(figure):
    """The limit of FIGURE, from its locked row at the named corners or else the proposed value."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"] == f"{BENCH}.{figure}" and "at" not in row]
    assert len(rows) <= 1, f"{figure} has {len(rows)} rows at the named corners"
    if rows:
        assert set(rows[0]) & {"max", "min"} == {"max"}, f"{figure} has no lone max"
        return rows[0]["max"]
    return PROPOSED[figure]


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def seconds(word):
    """A time such as 12.25n in s."""
    found = re.fullmatch(r"([-+\d.e]+)([pnu]?)", word)
    assert found, word
    return float(found[1]) * {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6}[found[2]]


def elements(text):
    return deck_lines.elements(text)


def deck_list(text, name):
    """The words of the control section's `set NAME = ( ... )`."""
    found = re.findall(rf"(?m)^\s*set\s+{name}\s*=\s*\((.*)\)\s*$", text)
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return found[0].split()


def deck_value(text, name):
    """The value of the control section's `let NAME = VALUE`."""
    found = re.findall(rf"(?m)^\s*let\s+{name}\s*=\s*(\S+)\s*$", text)
    assert len(found) == 1, f"the deck lets {name} {len(found)} times"
    return seconds(found[0])


def select_wave(text, source):
    """[(time, level)] of a select source, a level being 0 or 1 in shares of VDDL."""
    words = elements(text)[source]
    assert words[:2] == [source[1:], "0"], words
    found = re.fullmatch(r"PWL\((.*)\)", " ".join(words[2:]))
    assert found, words
    values = found[1].split()
    points = [(seconds(time), {"0": 0, "{vdd}": 1}[level]) for time, level in zip(values[::2], values[1::2])]
    assert len(values) % 2 == 0 and [time for time, _ in points] == sorted(time for time, _ in points)
    return points


def changes(text):
    """[(edge time, code before, code after, ramp)] of the select code S1 S0."""
    edges = {}
    for bit, source in enumerate(("vs1", "vs0")):
        points = select_wave(text, source)
        assert points[0][0] == 0
        for (start, before), (stop, after) in zip(points, points[1:]):
            if before != after:
                edges.setdefault(start, {})[bit] = (before, after, stop - start)
    code = "".join(str(select_wave(text, source)[0][1]) for source in ("vs1", "vs0"))
    found = []
    for start in sorted(edges):
        bits = [int(bit) for bit in code]
        ramps = set()
        for bit, (before, after, ramp) in edges[start].items():
            assert bits[bit] == before, f"the select at {start} starts from the wrong level"
            bits[bit] = after
            ramps.add(round(ramp, 15))
        assert len(ramps) == 1, f"the selects ramp unequally at {start}"
        after = "".join(map(str, bits))
        found.append((start, code, after, ramps.pop()))
        code = after
    return found


def schematic_ports():
    tree = ast.parse(SCHEMATIC.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["PORTS"]:
            return [key.value for key in node.value.keys]
    raise AssertionError(f"{SCHEMATIC} sets no PORTS")


def instances(text):
    """{case: {port: net}} of every instance of the cell, by the schematic's port order."""
    return deck_lines.instances(text, CELL, schematic_ports())


def case_levels(name):
    """(AL, AH, pull) of a case named c, the levels of AL and AH, and l or h."""
    found = re.fullmatch(r"c([01])([01])([lh])", name)
    assert found, name
    return int(found[1]), int(found[2]), {"l": "low", "h": "high"}[found[3]]


# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

def lag(times, fall, constant):
    """A lag of constant CONSTANT behind a mode that falls from 1 to 0 over FALL from time 0."""
    ramp = np.minimum(times, fall)
    during = 1 - ramp / fall + constant / fall * (1 - np.exp(-ramp / constant))
    return np.where(times <= fall, during, during * np.exp(-(times - fall) / constant))


def switch_off(charge_fc, fall, volts, short_us, short_ns, window):
    """(charge in fC, peak in uA) that an input at VOLTS gives the deck's window after its mode falls over FALL."""
    times = np.linspace(0, window, 400001)
    mode = np.clip(1 - times / fall, 0, 1)
    current = 1e-15 * charge_fc * np.maximum(0, lag(times, fall, LAG) - mode) / LAG
    if short_us:
        hold = lag(times, fall, HOLD_LAG)
        current += volts * short_us * 1e-6 * lag(times, fall, short_ns * 1e-9) * (1 - hold)
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    return 1e15 * charge, 1e6 * np.max(np.abs(current))


QUIET = {"al_low_fc": 0, "al_high_fc": 0, "al_first_fc": 0, "al_last_fc": 0, "ah_low_fc": 0, "ah_high_fc": 0,
         "ah_first_fc": 0, "ah_last_fc": 0, "short_us": 0, "short_ns": 0.5, "yh_dip_low": 0, "yh_dip_high": 0,
         "yl_bump_low": 0, "yl_bump_high": 0, "yh_load_f": 10}


def hand(parameters):
    """The deck's figures on the stand-in with PARAMETERS, case by case and change by change."""
    values = QUIET | parameters
    text = deck_text()
    window = deck_value(text, "window")
    supply = {"al": TYPICAL.vddl, "ah": TYPICAL.vddh}
    charges, peaks, yh, yl = {"al": [], "ah": []}, {"al": [], "ah": []}, [], []
    for name in instances(text):
        al, ah, pull = case_levels(name)
        level = {"al": al, "ah": ah}
        for start, before, after, ramp in changes(text):
            for line, mode in PASSED.items():
                if before != mode:
                    continue
                charge = values[f"{line}_{('low', 'high')[level[line]]}_fc"]
                charge += values[f"{line}_first_fc"] * (start < FIRST[line])
                charge += values[f"{line}_last_fc"] * (start > LAST[line])
                # A change of both selects ends the mode at the middle of its ramp.
                both = sum(one != two for one, two in zip(before, after)) == 2
                drawn, peak = switch_off(charge, ramp / 2 if both else ramp, supply[line] * level[line],
                                         values["short_us"], values["short_ns"], window)
                charges[line].append(drawn)
                peaks[line].append(peak)
        # YH rests at AL's level before entering up mode only where the pull
        # goes to that rail, and only there does the bump leave the band.
        driven = PULL / (PULL + DRIVE)
        if al == (pull == "high"):
            yh.append(driven * values[("yh_dip_low", "yh_dip_high")[al]])
        yl.append(values[("yl_bump_low", "yl_bump_high")[ah]])
    return {"al_switch_off_fc":      max(charges["al"]),
            "ah_switch_off_fc":      max(charges["ah"]),
            "al_switch_off_peak_ua": max(peaks["al"]),
            "ah_switch_off_peak_ua": max(peaks["ah"]),
            "yh_glitch_pct":         100 * max(yh, default=0),
            "yl_glitch_pct":         100 * max(yl)}


def close(found, expected):
    """Assert each figure against its hand value, within the stand-in's step error."""
    for name in FIGURES:
        if name.endswith("_pct"):
            assert found[name] == pytest.approx(expected[name], abs=0.06), name
        else:
            assert found[name] == pytest.approx(expected[name], rel=5e-3, abs=5e-3), name


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def output(tmp_path, parameters):
    """ngspice's output of the deck at the typical corner on the stand-in.

    The stand-in runs on ngspice's default solver, as the other stand-ins
    do, and the option follows the deck's own so that it takes its place.
    """
    values = tmp_path / "parameters.spice"
    values.write_text(".param " + " ".join(f"{name}={value!r}" for name, value in (QUIET | parameters).items()) + "\n")
    text = spice.compose(TYPICAL, deck_text(), [values, STAND_IN])
    chosen = re.findall(r"(?m)^\.options klu.*\n", text)
    assert len(chosen) == 1, chosen
    return spice.run(text.replace(chosen[0], chosen[0] + ".options sparse\n"), tmp_path / "run")


def figures(tmp_path, parameters):
    return spice.figures(output(tmp_path, parameters), FIGURES, TYPICAL.temp)


# ============================================================================
# Deck text
# ============================================================================

def test_deck_prints_its_six_figures_each_ending_in_its_unit():
    lines = [line for line in deck_text().split("\n") if not line.lstrip().startswith("*")]
    printed = re.findall(r"(?m)^\s*echo\s+(\w+)\s*=", "\n".join(lines))
    assert printed == FIGURES
    assert all(name.rsplit("_", 1)[1] in ("fc", "ua", "pct") for name in printed)


def test_deck_makes_every_change_between_the_four_select_codes_once_with_edges_of_a_quarter_ns():
    found = changes(deck_text())
    pairs = [(before, after) for _, before, after, _ in found]
    codes = ["00", "01", "10", "11"]
    assert sorted(pairs) == sorted(itertools.permutations(codes, 2))
    assert all(ramp == pytest.approx(RAMP, abs=1e-15) for *_, ramp in found)


def test_deck_reads_each_switch_off_in_a_window_after_the_change_that_opens_the_switch():
    text = deck_text()
    found = changes(text)
    window = deck_value(text, "window")
    stop = seconds(re.search(r"(?m)^tran\s+\S+\s+(\S+)\s*$", text)[1])
    starts = [start for start, *_ in found]
    assert [seconds(word) for word in deck_list(text, "edges")] == starts + [stop]
    for line, mode in PASSED.items():
        opened = [start for start, before, *_ in found if before == mode]
        assert [seconds(word) for word in deck_list(text, f"{line}_off")] == opened, line
        assert len(opened) == 3, line
    for start, following in zip(starts, starts[1:] + [stop]):
        assert following - start > window
    # A change that releases YH from a driven level lets it settle for 40 ns,
    # some seven time constants of its pull and load.
    for (start, before, *_), following in zip(found, starts[1:] + [stop]):
        if before == UP:
            assert following - start >= 40e-9


def test_deck_holds_each_pair_of_levels_of_al_ah_and_the_pull_in_four_cases():
    text = deck_text()
    found, parts = instances(text), elements(text)
    assert sorted(deck_list(text, "cases")) == sorted(found)
    levels = [case_levels(name) for name in found]
    for first, second in itertools.combinations(range(3), 2):
        pairs = {(one[first], one[second]) for one in levels}
        assert len(pairs) == 4, (first, second)
    for name, (al, ah, pull) in zip(found, levels):
        wiring = {"AL": f"al_{name}", "AH": f"ah_{name}", "S0": "s0", "S1": "s1", "YH": f"yh_{name}",
                  "YL": f"yl_{name}", "VDDL": f"vddl_{name}", "VDDH": f"vddh_{name}", "VSS": "0",
                  "VBB": f"vbb_{name}"}
        assert found[name] == wiring, name
        assert parts[f"val{name}"] == [f"al_{name}", "0", ("0", "{vdd}")[al]], name
        assert parts[f"vah{name}"] == [f"ah_{name}", "0", ("0", "{vddh}")[ah]], name
        assert parts[f"vddl{name}"] == [f"vddl_{name}", "0", "{vdd}"], name
        assert parts[f"vddh{name}"] == [f"vddh_{name}", "0", "{vddh}"], name
        assert parts[f"vbb{name}"] == [f"vbb_{name}", "0", "{vbb}"], name
        assert parts[f"rpull{name}"] == [f"yh_{name}", {"low": "0", "high": f"vddh_{name}"}[pull], "100k"], name
        assert parts[f"cyh{name}"] == [f"yh_{name}", "0", "45f"], name
        assert parts[f"cyl{name}"] == [f"yl_{name}", "0", "45f"], name


# ============================================================================
# Figures known by hand
# ============================================================================

# Unequal cases in both orders. In the first, AL returns charge at every
# switch-off, the largest AL charge comes with AL low at the first change
# and the largest AL peak with AL high at the last, AH's largest charge with
# AH low at the first change, YH's glitch with AL high and YL's with AH low.
# The second puts each of these in the other case or change, 2 % past its
# limit.
ORDERS = {
    "first":  {"al_low_fc": -0.3, "al_high_fc": -0.8, "al_first_fc": 0.2, "al_last_fc": -0.3,
               "ah_low_fc": 4.0, "ah_high_fc": 2.5, "ah_first_fc": 1.0, "ah_last_fc": 0.5,
               "yh_dip_low": 0.04, "yh_dip_high": 0.06, "yl_bump_low": 0.05, "yl_bump_high": 0.03},
    "second": {"al_low_fc": -17.29, "al_high_fc": 6.5, "al_first_fc": 0.1, "al_last_fc": 0.64,
               "ah_low_fc": 20.0, "ah_high_fc": 35.2, "ah_first_fc": -5.0, "ah_last_fc": 0.5,
               "yh_dip_low": 0.102 * (PULL + DRIVE) / PULL, "yh_dip_high": 0.05,
               "yl_bump_low": 0.05, "yl_bump_high": 0.102},
}


@pytest.mark.parametrize("order", ORDERS)
def test_figures_take_the_largest_case_and_change_in_either_order(order, tmp_path):
    expected = hand(ORDERS[order])
    found = figures(tmp_path, ORDERS[order])
    close(found, expected)
    if order == "first":
        assert found["al_switch_off_fc"] < 0
        assert all(found[name] < limit(name) for name in FIGURES)
    else:
        for name in FIGURES:
            assert expected[name] == pytest.approx(1.02 * limit(name), rel=2e-3), name
            assert found[name] > limit(name), name


def test_hold_that_closes_before_its_switch_opens_shows_in_the_switch_off_figures(tmp_path):
    short = {"short_us": 100, "short_ns": 0.75}
    expected = hand(short)
    found = figures(tmp_path, short)
    close(found, expected)
    for name in PROPOSED:
        assert found[name] > limit(name), name


# ============================================================================
# Runs that print no figure
# ============================================================================

def test_event_past_the_window_and_output_still_moving_print_no_figure(tmp_path):
    text = output(tmp_path, {"short_us": 100, "short_ns": 3.0, "yh_load_f": 1000})
    assert "mode_change: no figures" in text
    assert re.search(r"mode_change: al of c11l carries \S+ A at the end of the window from 2\.2E-08 s", text)
    assert re.search(r"mode_change: ah of c11l carries \S+ A at the end of the window", text)
    assert "al of c00l carries" not in text
    assert re.search(r"mode_change: yh_c11l moves by \S+ V in the last 1 ns before 6\.2E-08 s", text)
    with pytest.raises(SpiceError, match="printed no figure al_switch_off_fc"):
        spice.figures(text, FIGURES, TYPICAL.temp)


# ============================================================================
# ngspice's output
# ============================================================================

def test_good_output_gives_its_six_figures():
    found = spice.figures((CASES / "universal_mode_change_good.log").read_text(), FIGURES, 25.0)
    assert list(found) == FIGURES
    assert found["al_switch_off_fc"] == pytest.approx(-0.386418)
    assert math.isclose(found["yh_glitch_pct"], 13.561)


@pytest.mark.parametrize("log, message", [
    ("truncated",  "printed no figure yl_glitch_pct"),
    ("twice",      "printed the figure ah_switch_off_fc 2 times"),
    ("garbled",    "the figure al_switch_off_peak_ua is garbled"),
    ("no_figures", "printed no figure al_switch_off_fc"),
])
def test_bad_output_fails(log, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.figures((CASES / f"universal_mode_change_{log}.log").read_text(), FIGURES, 25.0)
