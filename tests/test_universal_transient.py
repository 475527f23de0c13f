# ----------------------------------------------------------------------------
# test_universal_transient.py  Universal transient and lowest VDDL decks
# ----------------------------------------------------------------------------
# Each deck runs on a behavioural stand-in of idulc_universal_1 whose figures
# follow by hand from the parameters that a test writes beside it. The
# transient stand-in is a set of ideal switches, and the lowest VDDL
# stand-in sets YH to a share of VDDH that depends on VDDL.

import math
import re
import tomllib
from pathlib import Path

import pytest

from idulc import bench, cells, spice
from idulc.spice import SpiceError

import deck_lines

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "bench"
LIMITS  = ROOT / "signoff" / "central.limits.toml"
CELL    = "idulc_universal_1"
TYPICAL = cells.corner("typ_1p20V_3p30V_25C")

TRANSIENT = "universal_1_transient"
LOWEST    = "universal_1_lowest_vddl"

TRANSIENT_FIGURES = ["yh_rise_ps", "yh_fall_ps", "yl_rise_ps", "yl_fall_ps", "up_power_uw", "up_power_10f_uw",
                     "up_power_90f_uw", "up_internal_uw", "down_power_uw", "yh_high_pct", "yh_low_pct",
                     "yl_high_pct", "yl_low_pct"]

# The deck's rate and loads
FREQUENCY = 100e6
LOAD      = 45e-15
SWING     = 1e-12
HALF      = 100e-9

# An ideal switch acts at the time step before or after its threshold, so a
# delay may differ from the RC by one step of the first transient, 10 ps.
STEP_PS = 10


def case(name):
    return CASES / name


def deck_text(name):
    return bench.deck_path(name).read_text()


def run(name, cell_file, tmp_path, parameters, **conditions):
    """ngspice's output of deck NAME at the typical corner on the stand-in CELL_FILE."""
    values = tmp_path / "parameters.spice"
    values.write_text(".param " + " ".join(f"{key}={value!r}" for key, value in parameters.items()) + "\n")
    text = spice.compose(TYPICAL, deck_text(name), [values, case(cell_file)], **conditions)
    return spice.run(text, tmp_path / "run")


def binding_rows(figure):
    """The rows of FIGURE in the locked limits that gate the sign-off."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"] == figure and not row.get("stretch")]
    assert rows, f"no binding row reads {figure}"
    return rows


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def instances(text):
    """{copy: {port: net}} of every instance of the cell, by the cell's port order."""
    return deck_lines.instances(text, CELL, bench.cell_ports(CELL))


def elements(text):
    """{name in lower case: words after the name} of every source and capacitor."""
    return deck_lines.elements(text, "VC")


# Each copy of the transient deck as (mode, load on YH, load on YL)
COPIES = {"up10": ("up", "10f", "45f"), "up": ("up", "{yh_load}", "45f"), "up90": ("up", "90f", "45f"),
          "down": ("down", "45f", "{yl_load}")}


def test_transient_deck_prints_its_figures():
    assert bench.figure_names(deck_text(TRANSIENT)) == TRANSIENT_FIGURES


def test_transient_deck_holds_each_copy_in_its_mode_on_supplies_of_its_own():
    text = deck_text(TRANSIENT)
    found, parts = instances(text), elements(text)
    assert sorted(found) == sorted(COPIES)
    for name, (mode, yh_load, yl_load) in COPIES.items():
        low = f"vddl_{name}"
        up = mode == "up"
        assert found[name] == {"AL": "al" if up else "0", "AH": "0" if up else "ah", "S0": "0" if up else low,
                               "S1": low if up else "0", "YH": f"yh_{name}", "YL": f"yl_{name}", "VDDL": low,
                               "VDDH": f"vddh_{name}", "VSS": "0", "VBB": f"vbb_{name}"}, name
        assert parts[f"vddl{name}"] == [low, "0", "{vdd}"], name
        assert parts[f"vddh{name}"] == [f"vddh_{name}", "0", "{vddh}"], name
        assert parts[f"vbb{name}"] == [f"vbb_{name}", "0", "{vbb}"], name
        assert parts[f"cyh{name}"] == [f"yh_{name}", "0", yh_load], name
        assert parts[f"cyl{name}"] == [f"yl_{name}", "0", yl_load], name


def test_transient_deck_puts_1_pf_on_the_swing_outputs_for_its_second_transient_alone():
    text = deck_text(TRANSIENT)
    assert re.findall(r"(?m)^\.param .*\byh_load=(\S+) yl_load=(\S+)$", text) == [("45f", "45f")]
    first, second = re.split(r"(?m)^reset$", text.split(".control")[1])
    assert re.findall(r"(?m)^tran (\S+) (\S+)$", first) == [("10p", "42n")]
    assert re.findall(r"(?m)^tran (\S+) (\S+)$", second) == [("1n", "202n")]
    assert re.findall(r"(?m)^alterparam (\w+)=(\S+)$", first) == [
        ("width", "99.75n"), ("period", "200n"), ("yh_load", "1p"), ("yl_load", "1p")]


# ----------------------------------------------------------------------------
# Transient deck on the switch stand-in
# ----------------------------------------------------------------------------

# Stand-in parameters with every lift and keep open
OPEN = {"yh_lift_ohms": 1e15, "yh_keep_ohms": 1e15, "yl_lift_ohms": 1e15, "yl_keep_ohms": 1e15,
        "vddl_ohms": 1e15, "vddh_ohms": 1e15, "vbb_ohms": 1e15}


def transient(tmp_path, parameters, **conditions):
    output = run(TRANSIENT, "universal_transient_cell.spice", tmp_path, OPEN | parameters, **conditions)
    return spice.figures(output, TRANSIENT_FIGURES, 25.0)


def levels(supply, rise, fall, lift, keep):
    """(high, low) of an output with its pull-up or pull-down on, from the conductances to each rail."""
    high = supply * (1 / rise + 1 / lift) / (1 / rise + 1 / lift + 1 / keep)
    low = supply * (1 / lift) / (1 / lift + 1 / fall + 1 / keep)
    return high, low


def delays_ps(supply, rise, fall, lift, keep, load):
    """(rise, fall) in ps from a settled level to half of SUPPLY, each an RC towards the other level."""
    high, low = levels(supply, rise, fall, lift, keep)
    rising = load / (1 / rise + 1 / lift + 1 / keep) * math.log((high - low) / (high - supply / 2))
    falling = load / (1 / fall + 1 / lift + 1 / keep) * math.log((high - low) / (supply / 2 - low))
    return 1e12 * rising, 1e12 * falling


def test_transient_power_is_the_supplies_and_the_load(tmp_path):
    # VBB is 0 V at every corner, so this run sets it to 0.5 V to see that
    # its power is counted.
    ohms = {"vddl_ohms": 24e3, "vddh_ohms": 1.1e6, "vbb_ohms": 5e3}
    switches = {f"{output}_{edge}_ohms": 1e3 for output in ("yh", "yl") for edge in ("rise", "fall")}
    figures = transient(tmp_path, switches | ohms, vbb=0.5)

    static = 1e6 * (1.2 ** 2 / 24e3 + 3.3 ** 2 / 1.1e6 + 0.5 ** 2 / 5e3)
    up = {load: 1e6 * load * 3.3 ** 2 * FREQUENCY for load in (10e-15, 45e-15, 90e-15)}
    assert figures["up_power_10f_uw"] == pytest.approx(static + up[10e-15], rel=1e-3)
    assert figures["up_power_uw"]     == pytest.approx(static + up[45e-15], rel=1e-3)
    assert figures["up_power_90f_uw"] == pytest.approx(static + up[90e-15], rel=1e-3)
    assert figures["up_internal_uw"]  == pytest.approx(static, rel=1e-3)
    assert figures["down_power_uw"]   == pytest.approx(static + 1e6 * LOAD * 1.2 ** 2 * FREQUENCY, rel=1e-3)


# Unequal edges in both orders, so that a deck that swapped rise and fall,
# or YH and YL, would give figures that trade places. Lift and keep move
# each level off its rail.
EDGES = {
    "slow_fall": {"yh_rise_ohms": 4e3, "yh_fall_ohms": 8e3, "yl_rise_ohms": 3e3, "yl_fall_ohms": 6e3},
    "slow_rise": {"yh_rise_ohms": 8e3, "yh_fall_ohms": 4e3, "yl_rise_ohms": 6e3, "yl_fall_ohms": 3e3},
}
SHIFTS = {"yh_lift_ohms": 400e3, "yh_keep_ohms": 200e3, "yl_lift_ohms": 300e3, "yl_keep_ohms": 150e3}


@pytest.mark.parametrize("order", EDGES)
def test_transient_swing_and_delays_follow_each_edge_in_either_order(order, tmp_path):
    figures = transient(tmp_path, EDGES[order] | SHIFTS)
    shares = EDGES[order] | SHIFTS
    for output, supply in (("yh", 3.3), ("yl", 1.2)):
        ohms = [shares[f"{output}_{key}_ohms"] for key in ("rise", "fall", "lift", "keep")]
        high, low = levels(supply, *ohms)
        rising, falling = delays_ps(supply, *ohms, LOAD)
        assert figures[f"{output}_high_pct"] == pytest.approx(100 * high / supply, abs=1e-3), output
        assert figures[f"{output}_low_pct"]  == pytest.approx(100 * low / supply, abs=1e-3), output
        assert figures[f"{output}_rise_ps"]  == pytest.approx(rising, abs=STEP_PS), output
        assert figures[f"{output}_fall_ps"]  == pytest.approx(falling, abs=STEP_PS), output

        # The slower edge stands out by far more than a step.
        slower = "fall" if order == "slow_fall" else "rise"
        faster = "rise" if order == "slow_fall" else "fall"
        assert figures[f"{output}_{slower}_ps"] > figures[f"{output}_{faster}_ps"] + 5 * STEP_PS, output


def test_transient_swing_is_read_through_1_pf_a_half_period_after_the_edge(tmp_path):
    # Through 100 kOhm, YH climbs towards VDDH with a time constant of 100 ns
    # at 1 pF, so its level 100 ns after the edge shows both the load and
    # the time. At 45 fF it would be settled. The corners of the input's
    # ramp at 1 ns and 1.25 ns are time points, so the switch acts within
    # 0.125 ns of the crossing, which moves the level by at most 0.05 % of
    # VDDH.
    slow = {"yh_rise_ohms": 100e3, "yh_fall_ohms": 1e3, "yl_rise_ohms": 1e3, "yl_fall_ohms": 1e3}
    figures = transient(tmp_path, slow)
    tau = 100e3 * SWING
    crossing = 1e-9 + 0.125e-9
    expected = 100 * (1 - math.exp(-(1e-9 + HALF - crossing) / tau))
    assert figures["yh_high_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["yh_low_pct"] == pytest.approx(0, abs=1e-3)


def test_transient_stand_in_whose_yl_never_rises_gives_no_figures(tmp_path):
    stuck = {"yh_rise_ohms": 1e3, "yh_fall_ohms": 1e3, "yl_rise_ohms": 1e12, "yl_fall_ohms": 1e3}
    with pytest.raises(SpiceError, match="yl_rise_delay"):
        transient(tmp_path, stuck)


# ----------------------------------------------------------------------------
# Transient deck, ngspice's output
# ----------------------------------------------------------------------------

def test_good_transient_output_gives_every_figure():
    figures = spice.figures(case("universal_transient_good.log").read_text(), TRANSIENT_FIGURES, 25.0)
    assert list(figures) == TRANSIENT_FIGURES
    assert figures["yh_rise_ps"] == 770.335 and figures["up_power_uw"] == 122.152
    assert figures["yh_low_pct"] == 3.16082e-07


@pytest.mark.parametrize("log, message", [
    ("truncated",  "printed no figure yh_high_pct"),
    ("garbled",    "the figure yl_fall_ps is garbled"),
    ("twice",      "printed the figure up_power_uw 2 times"),
    ("failed",     "the measures yl_rise_delay failed"),
])
def test_bad_transient_output_fails(log, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.figures(case(f"universal_transient_{log}.log").read_text(), TRANSIENT_FIGURES, 25.0)


# ============================================================================
# Lowest VDDL deck
# ============================================================================

def test_lowest_deck_prints_its_figure():
    assert bench.figure_names(deck_text(LOWEST)) == ["vddl_v"]


def test_lowest_deck_runs_up_mode_with_s1_and_al_on_the_swept_vddl():
    text = deck_text(LOWEST)
    parts = elements(text)
    assert instances(text) == {"dut": {"AL": "al", "AH": "0", "S0": "0", "S1": "vddl", "YH": "yh", "YL": "yl",
                                       "VDDL": "vddl", "VDDH": "vddh", "VSS": "0", "VBB": "vbb"}}
    assert parts["vddl"] == ["vddl", "0", "{vddl_level}"]
    assert parts["val"] == ["al", "0", "PULSE(0", "{vddl_level}", "1n", "0.25n", "0.25n", "4.75n", "10n)"]
    assert parts["cyh"] == ["yh", "0", "45f"] and parts["cyl"] == ["yl", "0", "45f"]


# Stand-in parameters that work at every VDDL above 1.155 V, and fail
# between it and revival with a high level of half of VDDH.
WORKING = {"threshold": 1.155, "revival": 0.0, "above_high": 1.0, "below_high": 0.5, "above_low": 0.0,
           "below_low": 0.0, "second_drop": 0.0, "second_lift": 0.0}


def lowest(tmp_path, **changes):
    output = run(LOWEST, "universal_lowest_cell.spice", tmp_path, WORKING | changes)
    return spice.figures(output, ["vddl_v"], 25.0)["vddl_v"]


# The typical corner's VDDL is 1.20 V. A sweep that stops at the threshold
# gives 1.16 V, and one that fails at the corner's own VDDL gives 1.21 V.
SWEEPS = {
    "levels_just_within":         ({"above_high": 0.951, "above_low": 0.049, "below_high": 0.949}, 1.16),
    "high_just_below_95_pct":     ({"above_high": 0.949}, 1.21),
    "low_just_above_5_pct":       ({"above_low": 0.051}, 1.21),
    "second_period_just_within":  ({"above_high": 0.96, "second_drop": 0.009,
                                    "above_low": 0.04, "second_lift": 0.009}, 1.16),
    "second_high_just_below":     ({"above_high": 0.96, "second_drop": 0.011}, 1.21),
    "second_low_just_above":      ({"above_low": 0.04, "second_lift": 0.011}, 1.21),
    "stops_at_the_first_failure": ({"revival": 1.105}, 1.16),
    "ends_at_its_floor":          ({"threshold": 0.0}, 0.30),
}


@pytest.mark.parametrize("name", SWEEPS)
def test_lowest_sweep(name, tmp_path):
    changes, expected = SWEEPS[name]
    assert lowest(tmp_path, **changes) == pytest.approx(expected)


# A cell that fails just below the row's 1.00 V gives 1.00 V, and one that
# fails just above it gives 1.01 V, which misses the row.
@pytest.mark.parametrize("threshold, expected, meets", [(0.995, 1.00, True), (1.005, 1.01, False)],
                         ids=["fails_below_1_v", "fails_above_1_v"])
def test_lowest_sweep_against_the_row(threshold, expected, meets, tmp_path):
    found = lowest(tmp_path, threshold=threshold)
    assert found == pytest.approx(expected)
    for row in binding_rows(f"{LOWEST}.vddl_v"):
        assert (found <= row["max"]) is meets, row["name"]
