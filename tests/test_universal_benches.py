# ----------------------------------------------------------------------------
# test_universal_benches.py  Decks of the universal converter on stand-ins
# ----------------------------------------------------------------------------
# Each deck runs on behavioural stand-ins of idulc_universal_1 whose figures
# follow by hand from the parameters that a test writes beside them. The
# expected cases are written here from the architecture, section 4.3, and
# the deck is checked against them, so that neither the deck's case list nor
# its arithmetic is taken on trust. Each run of ngspice checks several
# things at once, because every run of a deck costs a second or more, most
# of it in the control section.

import ast
import itertools
import re
import tomllib
from pathlib import Path

import pytest

from idulc import bench, cells, spice
from idulc.spice import SpiceError

import deck_lines

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "bench"
SCHEMATIC = ROOT / "cells" / "idulc_universal_1" / "schematic.py"
LIMITS    = ROOT / "signoff" / "central.limits.toml"
CELL      = "idulc_universal_1"
TYPICAL   = cells.corner("typ_1p20V_3p30V_25C")

MODES    = "universal_1_modes"
POWER_UP = "universal_1_power_up"

MODES_FIGURES    = ["block_yh_pulled_low_pct", "block_yh_pulled_high_pct", "block_yl_pct",
                    "down_yh_pulled_low_pct", "down_yh_pulled_high_pct", "down_yl_low_pct", "down_yl_high_pct",
                    "up_yl_pct"]
ROW_FIGURES      = ["vddl_off_yh_pulled_low_pct", "vddl_off_yh_pulled_high_pct", "vddh_off_yl_pct",
                    "vddh_ramp_down_yl_off_rail_pct", "vddl_off_vddh_na", "vddh_off_vddl_na", "static_na"]
OVERDRIVE        = "lv_gate_overdrive_v"
POWER_UP_FIGURES = ROW_FIGURES + [OVERDRIVE]

# Select codes as (S1, S0)
CODES = {"block_00": (0, 0), "down": (0, 1), "up": (1, 0), "block_11": (1, 1)}


def case(name):
    return CASES / name


def deck_text(name):
    return bench.deck_path(name).read_text()


# ----------------------------------------------------------------------------
# The schematic and the limits
# ----------------------------------------------------------------------------

def schematic_ports():
    """The keys of PORTS in the schematic, in their order."""
    tree = ast.parse(SCHEMATIC.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["PORTS"]:
            return [key.value for key in node.value.keys]
    raise AssertionError(f"{SCHEMATIC} sets no PORTS")


def schematic_signals():
    """The internal nets that the schematic declares with h.Signals, in lower case."""
    found = []
    for names, count in re.findall(r"(?m)^\s*([A-Z][A-Z0-9_, ]*?)\s*=\s*h\.Signals\((\d+)\)", SCHEMATIC.read_text()):
        nets = [net.strip().lower() for net in names.split(",")]
        assert len(nets) == int(count), names
        found += nets
    assert found, f"{SCHEMATIC} declares no signals"
    return found


def lv_pairs():
    """Every pair of nets between the gate of an lv device and another of its terminals.

    The ports S0, S1 and AL stand for both rails, to which the decks tie
    them, and a pair of a net with itself is left out.
    """
    devices = re.findall(r"(?m)^\s*\w+\s*=\s*LV_[NP]MOS\(\w+\)\(d=(\w+), g=(\w+), s=(\w+), b=(\w+)\)",
                         SCHEMATIC.read_text())
    assert len(devices) == 27, f"{SCHEMATIC} holds {len(devices)} lv devices"
    rails = {"S0": ("VSS", "VDDL"), "S1": ("VSS", "VDDL"), "AL": ("VSS", "VDDL")}
    found = set()
    for drain, gate, source, bulk in devices:
        for other in (drain, source, bulk):
            for one, two in itertools.product(rails.get(gate, (gate,)), rails.get(other, (other,))):
                if one != two:
                    found.add(frozenset((one.lower(), two.lower())))
    return found


def limit(bench_name, figure):
    """(bound, value) of the one locked row of BENCH_NAME's FIGURE, bound 'max' or 'min'."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"] == f"{bench_name}.{figure}"]
    assert len(rows) == 1, f"{bench_name}.{figure} has {len(rows)} rows"
    bounds = [bound for bound in ("max", "min") if bound in rows[0]]
    assert len(bounds) == 1, f"{bench_name}.{figure} has no single bound"
    return bounds[0], rows[0][bounds[0]]


def past(bench_name, figure, share):
    """FIGURE's value SHARE past its limit."""
    bound, value = limit(bench_name, figure)
    return value * share if bound == "max" else value / share


def passes(bench_name, figure, value):
    bound, edge = limit(bench_name, figure)
    return value <= edge if bound == "max" else value >= edge


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def deck_list(text, name):
    """The words of the control section's `set NAME = ( ... )`."""
    found = re.findall(rf"(?m)^\s*set\s+{name}\s*=\s*\((.*)\)\s*$", text)
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return found[0].split()


def instances(text):
    """{case: {port: net}} of every instance of the cell, by the schematic's port order."""
    return deck_lines.instances(text, CELL, schematic_ports())


def elements(text):
    """{name in lower case: words after the name} of every source and resistor."""
    return deck_lines.elements(text, "VRE")


def check_case(text, name, vddl, vddh, code, al, ah, pull):
    """Assert the supply waves, select code, inputs and pull of YH of case NAME."""
    found, parts = instances(text)[name], elements(text)
    low, high = f"vddl_{name}", f"vddh_{name}"
    s1, s0 = CODES[code]
    assert found == {"AL": low if al else "0", "AH": high if ah else "0", "S0": low if s0 else "0",
                     "S1": low if s1 else "0", "YH": f"yh_{name}", "YL": f"yl_{name}", "VDDL": low,
                     "VDDH": high, "VSS": "0", "VBB": f"vbb_{name}"}, name
    assert wave(parts[f"vddl{name}"], low, "vdd") == vddl, name
    assert wave(parts[f"vddh{name}"], high, "vddh") == vddh, name
    assert parts[f"vbb{name}"] == [f"vbb_{name}", "0", "{vbb}"], name

    pulls = {key: words for key, words in parts.items() if key.endswith(f"pull{name}")}
    if pull == "low":
        assert pulls == {f"rpull{name}": [f"yh_{name}", "0", "100k"]}, name
    elif pull == "high":
        follower = pulls.pop(f"epull{name}", None)
        if follower:
            assert follower == [f"pull_{name}", "0", high, "0", "1"], name
            high = f"pull_{name}"
        assert pulls == {f"rpull{name}": [f"yh_{name}", high, "100k"]}, name
    else:
        assert pulls == {}, name


def wave(words, node, level):
    """The kind of a supply source, which is on, off, or up or down with its ramp, fast or slow."""
    assert words[:2] == [node, "0"], words
    value = " ".join(words[2:])
    if value == f"{{{level}}}":
        return "on"
    if value == "0":
        return "off"
    ramps = {"11u": "fast", "1.01m": "slow"}
    up = re.fullmatch(rf"PWL\(0 {{phase\*{level}}} 10u {{phase\*{level}}} (\S+) {{{level}}}\)", value)
    down = re.fullmatch(rf"PWL\(0 {{\(1-phase\)\*{level}}} 10u {{\(1-phase\)\*{level}}} (\S+) 0\)", value)
    assert (up or down) and (up or down)[1] in ramps, value
    return f"{'up' if up else 'down'} {ramps[(up or down)[1]]}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def output(bench_name, cell_file, tmp_path, parameters, lines=()):
    """ngspice's output of the deck at the typical corner on the stand-in CELL_FILE.

    PARAMETERS and any further netlist LINES go into a file of their own
    beside the stand-in. The stand-ins run on ngspice's default solver.
    KLU, which the decks choose for the cell's transistors, stops the power
    sequencing deck on the stand-in's steep behavioural switches with a time
    step too small, and the default solver does not. The option follows the
    deck's own, so that it takes its place.
    """
    values = tmp_path / "parameters.spice"
    values.write_text("\n".join([".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items()),
                                 *lines]) + "\n")
    text = spice.compose(TYPICAL, deck_text(bench_name), [values, case(cell_file)])
    chosen = re.findall(r"(?m)^\.options klu.*\n", text)
    assert len(chosen) == 1, chosen
    return spice.run(text.replace(chosen[0], chosen[0] + ".options sparse\n"), tmp_path / "run")


def transients(text):
    return len([rows for rows in re.findall(r"No\. of Data Rows : (\d+)", text) if int(rows) > 1])


# ----------------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------------

STAND_INS = ["universal_modes_cell.spice", "universal_modes_moving_cell.spice", "universal_power_up_cell.spice",
             "universal_power_up_moving_cell.spice"]


@pytest.mark.parametrize("name", STAND_INS)
def test_stand_in_has_the_ports_and_every_internal_net_of_the_schematic(name):
    lines = [line for line in case(name).read_text().split("\n") if line.strip() and line[0] not in "*+."]
    heading = re.search(rf"(?m)^\.subckt {CELL} (.*)$", case(name).read_text())
    assert heading and heading[1].split() == schematic_ports()
    nets = {word.lower() for line in lines for word in line.split()[1:3]}
    assert set(schematic_signals()) <= nets, sorted(set(schematic_signals()) - nets)


# ============================================================================
# Modes deck
# ============================================================================

def modes_cases():
    """{name: (select code, AL, AH, pull of YH)} of the architecture's mode rows.

    Block mode is both codes 00 and 11, every mode has AL and AH at each
    level, and YH is pulled each way wherever the cell releases it.
    """
    found = {}
    for code in ("block_00", "block_11", "down"):
        s1, s0 = CODES[code]
        for al, ah, pull in itertools.product((0, 1), (0, 1), ("low", "high")):
            found[f"s{s1}{s0}{al}{ah}{pull[0]}"] = (code, al, ah, pull)
    for al, ah in itertools.product((0, 1), (0, 1)):
        found[f"s10{al}{ah}"] = ("up", al, ah, "open")
    return found


# Stand-in parameters that give every share 0
MODES_QUIET = {"lift_00": 0, "lift_11": 0, "lift_down": 0, "droop_00": 0, "droop_11": 0, "droop_down": 0,
               "yl_00": 0, "yl_11": 0, "yl_up": 0, "yl_low": 0, "yl_gap": 0, "al_share": 0, "ah_share": 0,
               "late_step3": 0}


def modes_hand(changes):
    """The modes figures of the stand-in with CHANGES, from the stand-in's design, case by case."""
    shares = MODES_QUIET | changes
    yh, yl = {}, {}
    for name, (code, al, ah, pull) in modes_cases().items():
        extra = al * shares["al_share"] + ah * shares["ah_share"]
        key = {"block_00": "00", "block_11": "11", "down": "down"}.get(code)
        if pull == "low":
            yh[name] = shares[f"lift_{key}"] + extra
        elif pull == "high":
            yh[name] = 1 - shares[f"droop_{key}"] - extra
        if code == "down" and ah:
            yl[name] = 1 - shares["yl_gap"] - al * shares["al_share"]
        elif code == "down":
            yl[name] = shares["yl_low"] + al * shares["al_share"]
        else:
            yl[name] = shares[{"block_00": "yl_00", "block_11": "yl_11", "up": "yl_up"}[code]] + extra

    def chosen(code, pull=None, ah=None):
        return [name for name, (case_code, _, case_ah, case_pull) in modes_cases().items()
                if case_code in code and (pull is None or case_pull == pull) and (ah is None or case_ah == ah)]

    block = ("block_00", "block_11")
    return {"block_yh_pulled_low_pct":  100 * max(yh[name] for name in chosen(block, "low")),
            "block_yh_pulled_high_pct": 100 * min(yh[name] for name in chosen(block, "high")),
            "block_yl_pct":             100 * max(yl[name] for name in chosen(block)),
            "down_yh_pulled_low_pct":   100 * max(yh[name] for name in chosen(("down",), "low")),
            "down_yh_pulled_high_pct":  100 * min(yh[name] for name in chosen(("down",), "high")),
            "down_yl_low_pct":          100 * max(yl[name] for name in chosen(("down",), ah=0)),
            "down_yl_high_pct":         100 * min(yl[name] for name in chosen(("down",), ah=1)),
            "up_yl_pct":                100 * max(yl[name] for name in chosen(("up",)))}


def modes(tmp_path, **changes):
    text = output(MODES, "universal_modes_cell.spice", tmp_path, MODES_QUIET | changes)
    return spice.figures(text, MODES_FIGURES, 25.0)


def modes_past_limits():
    """Stand-in parameters that put each modes figure 0.2 % past its limit.

    Block mode 11 with AL low and AH high holds the worst share of each
    block figure, and the other block cases lie below it.
    """
    value = {name: past(MODES, name, 1.002) / 100 for name in MODES_FIGURES}
    lift, droop, yl = value["block_yh_pulled_low_pct"], 1 - value["block_yh_pulled_high_pct"], value["block_yl_pct"]
    return {"lift_11": lift - 0.003, "lift_00": lift / 2, "droop_11": droop - 0.003, "droop_00": droop / 2,
            "yl_11": yl - 0.003, "yl_00": yl / 2, "al_share": -0.004, "ah_share": 0.003,
            "lift_down": value["down_yh_pulled_low_pct"] - 0.003,
            "droop_down": 1 - value["down_yh_pulled_high_pct"] - 0.003,
            "yl_low": value["down_yl_low_pct"], "yl_gap": 1 - value["down_yl_high_pct"],
            "yl_up": value["up_yl_pct"] - 0.003}


# Unequal cases in both orders. In the first, block mode 00, AL high and AH
# low hold the worst share of each block figure, and in the second, block
# mode 11, AL low and AH high, with each worst share just past its limit.
# In the first, step3 moves by 0.99 mV in the last 1 us, which the deck
# counts settled.
MODES_ORDERS = {
    "first":  {"lift_00": 0.02, "lift_11": 0.01, "droop_00": 0.03, "droop_11": 0.015, "yl_00": 0.025,
               "yl_11": 0.012, "lift_down": 0.02, "droop_down": 0.022, "yl_up": 0.018, "yl_low": 0.021,
               "yl_gap": 0.023, "al_share": 0.004, "ah_share": -0.003, "late_step3": 0.99},
    "second": modes_past_limits(),
}


# Deck text

def test_modes_deck_prints_its_eight_figures():
    assert bench.figure_names(deck_text(MODES)) == MODES_FIGURES


def test_modes_deck_watches_every_internal_net_of_the_schematic():
    assert deck_list(deck_text(MODES), "watched") == schematic_signals()


def test_modes_deck_holds_every_mode_with_each_input_level_and_pull():
    text = deck_text(MODES)
    assert sorted(deck_list(text, "cases")) == sorted(modes_cases())
    assert sorted(instances(text)) == sorted(modes_cases())
    for name, (code, al, ah, pull) in modes_cases().items():
        check_case(text, name, "on", "on", code, al, ah, pull)


# Figures known by hand

@pytest.mark.parametrize("order", MODES_ORDERS)
def test_modes_figures_take_the_worst_case_in_either_order(order, tmp_path):
    figures = modes(tmp_path, **MODES_ORDERS[order])
    assert figures == pytest.approx(modes_hand(MODES_ORDERS[order]), rel=1e-5)
    if order == "second":
        for name in MODES_FIGURES:
            assert figures[name] == pytest.approx(past(MODES, name, 1.002), rel=1e-5), name
            assert not passes(MODES, name, figures[name]), name


# Settling

def modes_moving(tmp_path, **moves):
    parameters = {"move_yh": 0, "move_yl": 0, "move_step3": 0} | moves
    return output(MODES, "universal_modes_moving_cell.spice", tmp_path, parameters)


def test_modes_nodes_moving_just_past_1_mv_a_us_print_no_figure(tmp_path):
    text = modes_moving(tmp_path, move_yh=1.01, move_step3=1.01)
    assert "modes: not settled" in text
    assert "modes: yh_s0000l moves by" in text and "modes: xs0000l.step3 moves by" in text
    assert "yl_s0000l moves by" not in text
    with pytest.raises(SpiceError, match="printed no figure block_yh_pulled_low_pct"):
        spice.figures(text, MODES_FIGURES, 25.0)


# ngspice's output

def test_good_modes_output_gives_its_eight_figures():
    figures = spice.figures(case("universal_modes_good.log").read_text(), MODES_FIGURES, 25.0)
    assert list(figures) == MODES_FIGURES
    assert figures["down_yl_high_pct"] == 100


@pytest.mark.parametrize("log, message", [
    ("truncated",    "printed no figure up_yl_pct"),
    ("twice",        "printed the figure block_yl_pct 2 times"),
    ("garbled",      "the figure down_yl_low_pct is garbled"),
    ("not_settled",  "printed no figure block_yh_pulled_low_pct"),
])
def test_bad_modes_output_fails(log, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.figures(case(f"universal_modes_{log}.log").read_text(), MODES_FIGURES, 25.0)


# ============================================================================
# Power sequencing deck
# ============================================================================

def power_up_cases():
    """{name: (VDDL, VDDH, select code, AL, AH, pull of YH)} of the architecture's power sequencing rows.

    A supply is on, off, or ramped up or down, fast (1 us) or slow (1 ms).
    The ramps down from up mode pull YH away from the level at which AL
    drives it, and those from block and down mode, which serve the VDDH
    current alone, pull it to VSS. The cases s ramp VDDL up with VDDH up
    (design review, R2) and end in the static state of each select code and
    input level, each code with both ramps. In up mode they pull YH to the
    rail to which AL drives it.
    """
    found = {}
    for speed in ("fast", "slow"):
        s = speed[0]
        for pull in ("low", "high"):
            found[f"hu{s}{pull[0]}"] = ("off", f"up {speed}", "block_00", 0, 0, pull)
        found[f"ld{s}u1l"] = (f"down {speed}", "on", "up", 1, 0, "low")
        found[f"ld{s}u0h"] = (f"down {speed}", "on", "up", 0, 0, "high")
        found[f"ld{s}b1"] = (f"down {speed}", "on", "block_00", 1, 1, "low")
        found[f"ld{s}d1"] = (f"down {speed}", "on", "down", 0, 1, "low")
        found[f"lu{s}b1"] = (f"up {speed}", "off", "block_00", 1, 0, "low")
        found[f"lu{s}u1"] = (f"up {speed}", "off", "up", 1, 0, "low")
        found[f"hd{s}b1"] = ("on", f"down {speed}", "block_00", 1, 1, "low")
        found[f"hd{s}u1"] = ("on", f"down {speed}", "up", 1, 1, "low")
        for ah in (1, 0):
            found[f"hd{s}d{ah}"] = ("on", f"down {speed}", "down", 0, ah, "low")
    for code, (s1, s0) in CODES.items():
        for level in (0, 1):
            speed = "fast" if (level == 1) == (code in ("block_00", "up")) else "slow"
            pull = ("low", "high")[level] if code == "up" else "low"
            found[f"s{s1}{s0}{level}{speed[0]}"] = (f"up {speed}", "on", code, level, level, pull)
    return found


def power_up_group(name):
    """The group of a power sequencing case, which is vddl_off, vddh_off or static."""
    vddl, vddh, *_ = power_up_cases()[name]
    if vddl.startswith(("off", "down")):
        return "vddl_off"
    return "vddh_off" if vddh.startswith(("off", "down")) else "static"


# Stand-in parameters that add nothing to the resistors' figures
POWER_UP_QUIET = {"lift_fast": 0, "lift_high": 0, "lift_slow": 0, "droop_fast": 0, "droop_high": 0,
                  "droop_slow": 0, "yl_block": 0, "yl_up": 0, "yl_low": 0, "yl_gap": 0, "held_high_na": 0,
                  "held_low_na": 0, "kept_high_na": 0, "kept_low_na": 0, "input_high_na": 0, "input_low_na": 0,
                  "lag_yh": 0, "lag_yl": 0, "high_ohms": 1e6, "lv_dip": 0, "lv_rise": 0, "late_step3": 0}

# 1 GOhm on each supply of the stand-ins at the typical corner
HELD_NA, KEPT_NA = 3.3, 1.2


def power_up_hand(changes, loads=None):
    """The power sequencing figures of the stand-in with CHANGES, case by case from its design.

    With VDDL off, up_high is lifted after a fast VDDH ramp alone, and up_x
    is high after VDDL falls in up mode with AL high. With VDDH off,
    down_x is high after VDDH falls in down mode with AH high. upb and
    up_ab put VDDL plus the larger of lv_dip and lv_rise across a gate pair.
    LOADS, in nA by input, are drawn from the supply of each input that the
    case sets high.
    """
    shares = POWER_UP_QUIET | changes
    loads = dict.fromkeys(("al", "ah", "s0", "s1"), 0) | (loads or {})
    yh_low, yh_high, yl_zero, yl_rail, held, kept, static = [], [], [], [], [], [], []
    for name, (vddl, vddh, code, al, ah, pull) in power_up_cases().items():
        group = power_up_group(name)
        s1, s0 = CODES[code]
        from_vddl = al * loads["al"] + s0 * loads["s0"] + s1 * loads["s1"]
        from_vddh = ah * loads["ah"]
        if group == "vddl_off":
            state = "fast" if vddh == "up fast" else "high" if (code, al) == ("up", 1) else "slow"
            if pull == "low":
                yh_low.append(shares[f"lift_{state}"])
            else:
                yh_high.append(1 - shares[f"droop_{state}"])
            held.append(shares["held_high_na" if state == "high" else "held_low_na"] + from_vddh)
        elif group == "vddh_off":
            x_high = code == "down" and ah == 1
            kept.append(shares["kept_high_na" if x_high else "kept_low_na"] + from_vddl)
            if code == "down":
                level = 1 - shares["yl_gap"] if x_high else shares["yl_low"]
                yl_rail.append(min(level, 1 - level))
            else:
                yl_zero.append(shares["yl_up" if code == "up" else "yl_block"])
        else:
            static.append(shares["input_high_na" if al else "input_low_na"] + from_vddl + from_vddh)
    return {"vddl_off_yh_pulled_low_pct":     100 * max(yh_low),
            "vddl_off_yh_pulled_high_pct":    100 * min(yh_high),
            "vddh_off_yl_pct":                100 * max(yl_zero),
            "vddh_ramp_down_yl_off_rail_pct": 100 * max(yl_rail),
            "vddl_off_vddh_na":               HELD_NA + max(held),
            "vddh_off_vddl_na":               KEPT_NA + max(kept),
            "static_na":                      HELD_NA + KEPT_NA + max(static),
            OVERDRIVE:                        max(shares["lv_dip"], shares["lv_rise"])}


def power_up(tmp_path, loads=None, **changes):
    """The figures of the stand-in with CHANGES, each input drawing its current of LOADS in nA to VSS.

    A load hangs on the deck's own net of the input, so that it draws
    through the follower that ties the input, whatever its level.
    """
    lines = [f"ILOAD{pin.upper()}  {pin}  0  {value}n" for pin, value in (loads or {}).items()]
    text = output(POWER_UP, "universal_power_up_cell.spice", tmp_path, POWER_UP_QUIET | changes, lines)
    return spice.figures(text, POWER_UP_FIGURES, 25.0)


def power_up_past_limits():
    """Stand-in parameters that put each row's figure 0.2 % past its limit.

    The states that hold the worst of each figure are those that the first
    order below leaves lower, and the other states lie below them.
    """
    value = {name: past(POWER_UP, name, 1.002) for name in ROW_FIGURES}
    return {"lift_slow": value["vddl_off_yh_pulled_low_pct"] / 100, "lift_fast": 0.03, "lift_high": 0.02,
            "droop_slow": 1 - value["vddl_off_yh_pulled_high_pct"] / 100, "droop_fast": 0.03,
            "yl_up": value["vddh_off_yl_pct"] / 100, "yl_block": 0.02,
            "yl_low": value["vddh_ramp_down_yl_off_rail_pct"] / 100, "yl_gap": 0.02,
            "held_low_na": value["vddl_off_vddh_na"] - HELD_NA, "held_high_na": 2,
            "kept_low_na": value["vddh_off_vddl_na"] - KEPT_NA, "kept_high_na": 2,
            "input_low_na": value["static_na"] - HELD_NA - KEPT_NA, "input_high_na": 50,
            "lv_dip": 0.02, "lv_rise": 0.03}


# Unequal cases in both orders. Each gives the worst lift, droop, YL share
# and current to another state than the other, and the larger gate voltage
# to another lv net. In the second, each row's figure lies just past its
# limit. In the first, each input draws a current of its own, in nA, which
# must count to the supply of the input where the case sets it high and to
# no supply where it sets it low.
POWER_UP_ORDERS = {
    "first":  {"lift_fast": 0.03, "lift_high": 0.02, "lift_slow": 0.01, "droop_fast": 0.035,
               "droop_slow": 0.015, "yl_block": 0.02, "yl_up": 0.01, "yl_gap": 0.03, "yl_low": 0.01,
               "held_high_na": 4, "held_low_na": 1, "kept_high_na": 3, "kept_low_na": 2,
               "input_high_na": 20, "input_low_na": 10, "lv_dip": 0.03, "lv_rise": 0.02},
    "second": power_up_past_limits(),
}
POWER_UP_LOADS = {"first": {"al": 0.4, "ah": 0.8, "s0": 0.1, "s1": 0.2}, "second": {}}

# Changes just within the deck's two 1 mV bounds, which must leave the
# figures alone. In the first order step3 moves by 0.99 mV in the last 1 ms,
# and YL carries a lag that puts it 0.99 mV from the operating point. In the
# second YH carries such a lag.
WITHIN = {"first":  {"late_step3": 0.99, "lag_yl": 0.99e-3 / TYPICAL.vddh},
          "second": {"lag_yh": 0.99e-3 / TYPICAL.vddl}}


# Deck text

def test_power_up_deck_prints_its_eight_figures():
    assert bench.figure_names(deck_text(POWER_UP)) == POWER_UP_FIGURES


def test_power_up_deck_watches_every_internal_net_of_the_schematic_and_compares_a_node_of_each_latch():
    text = deck_text(POWER_UP)
    assert deck_list(text, "watched") == schematic_signals()
    assert deck_list(text, "latches") == ["up_high", "down_high", "up_x", "down_x"]


def power_up_blocks(text):
    """{case: {element name in lower case: words after the name}} of the netlist block of each case.

    The control section takes the cases in the order of its list cases, and
    the netlist keeps the block of the case whose place in that list is run.
    """
    names = deck_list(text, "cases")
    netlist = re.sub(r"\n\+", " ", text.split(".control")[0])
    blocks = re.findall(r"(?ms)^\.if \(run == (\d+)\)$(.*?)^\.endif$", netlist)
    assert [int(number) for number, _ in blocks] == list(range(1, len(names) + 1))
    found = {}
    for name, (_, body) in zip(names, blocks):
        lines = [line.split() for line in body.split("\n") if line.strip() and line[0] not in "*."]
        found[name] = {words[0].lower(): words[1:] for words in lines}
    return found


def check_power_up_case(parts, name, vddl, vddh, code, al, ah, pull):
    """Assert the supply waves, select code, inputs and pull of YH in the block PARTS of case NAME.

    Each input follows its supply with a gain of 1 where the case sets it
    high and of 0 where it sets it low, and a pull to VDDH hangs on a
    follower of VDDH, so that the VDDH source carries the cell's current
    alone.
    """
    parts = dict(parts)
    s1, s0 = CODES[code]
    assert wave(parts.pop("vddl"), "vddl", "vdd") == vddl, name
    assert wave(parts.pop("vddh"), "vddh", "vddh") == vddh, name
    for pin, supply, level in (("al", "vddl", al), ("ah", "vddh", ah), ("s0", "vddl", s0), ("s1", "vddl", s1)):
        assert parts.pop(f"e{pin}") == [pin, "0", supply, "0", str(level)], f"{name} {pin}"
    if pull == "low":
        assert parts == {"rpull": ["yh", "0", "100k"]}, name
    else:
        assert parts == {"epull": ["pull", "0", "vddh", "0", "1"], "rpull": ["yh", "pull", "100k"]}, name


def test_power_up_deck_holds_one_cell_on_the_nets_that_every_case_sets():
    common = re.sub(r"(?ms)^\.if .*?^\.endif$", "", deck_text(POWER_UP))
    assert instances(common) == {"cell": {"AL": "al", "AH": "ah", "S0": "s0", "S1": "s1", "YH": "yh", "YL": "yl",
                                          "VDDL": "vddl", "VDDH": "vddh", "VSS": "0", "VBB": "vbb"}}
    parts = elements(common)
    assert sorted(parts) == ["vbb", "vmark"]
    assert parts["vbb"] == ["vbb", "0", "{vbb}"]


def test_power_up_deck_holds_every_power_sequencing_case_as_its_name_says():
    blocks = power_up_blocks(deck_text(POWER_UP))
    assert sorted(blocks) == sorted(power_up_cases())
    for name, wiring in power_up_cases().items():
        check_power_up_case(blocks[name], name, *wiring)


def test_power_up_deck_reads_each_figure_from_its_cases():
    text = deck_text(POWER_UP)
    groups = {name: power_up_group(name) for name in power_up_cases()}
    pulls = {name: wiring[-1] for name, wiring in power_up_cases().items()}
    codes = {name: wiring[2] for name, wiring in power_up_cases().items()}
    assert sorted(deck_list(text, "pulled_low")) == sorted(
        name for name in groups if groups[name] == "vddl_off" and pulls[name] == "low")
    assert sorted(deck_list(text, "pulled_high")) == sorted(
        name for name in groups if groups[name] == "vddl_off" and pulls[name] == "high")
    assert sorted(deck_list(text, "zero")) == sorted(
        name for name in groups if groups[name] == "vddh_off" and codes[name] != "down")
    assert sorted(deck_list(text, "held")) == sorted(
        name for name in groups if groups[name] == "vddh_off" and codes[name] == "down")
    assert sorted(deck_list(text, "static")) == sorted(name for name in groups if groups[name] == "static")


def test_power_up_deck_seeds_every_internal_node_at_the_operating_point_alone():
    text = "\n".join(line for line in deck_text(POWER_UP).split("\n") if not line.startswith("*"))
    text = re.sub(r"\n\+", " ", text)
    guarded = re.search(r"(?ms)^\.if \(phase == 1\)$(.*?)^\.endif$", text)
    assert guarded, "the deck holds no .if (phase == 1) block"
    assert ".nodeset" not in text.replace(guarded[0], "")
    params = set(re.findall(r"\bseed_(\w+)=0\b", " ".join(re.findall(r"(?m)^\.param .*$", text))))
    watched = deck_list(text, "watched")
    assert params == set(watched)
    for node in watched:
        assert f"v(xcell.{node})={{seed_{node}}}" in guarded[1], node


def test_power_up_deck_takes_every_gate_pair_of_the_lv_devices():
    text = deck_text(POWER_UP)
    gates, partners = deck_list(text, "gates"), deck_list(text, "partners")
    found = [frozenset(("vss", net)) for net in deck_list(text, "grounded")]
    found += [frozenset(("vddl", net)) for net in deck_list(text, "supplied")]
    found += [frozenset(("yl", net)) for net in deck_list(text, "beside_yl")]
    found += [frozenset(pair) for pair in zip(gates, partners)]
    found += [frozenset(("vddl", "vss"))]
    assert len(gates) == len(partners) and len(set(found)) == len(found)
    assert set(found) == lv_pairs()


# Figures known by hand

@pytest.mark.parametrize("order", POWER_UP_ORDERS)
def test_power_up_figures_take_the_worst_case_in_either_order(order, tmp_path):
    shares, loads = POWER_UP_ORDERS[order], POWER_UP_LOADS[order]
    figures = power_up(tmp_path, loads, **shares, **WITHIN[order])
    assert figures == pytest.approx(power_up_hand(shares, loads), rel=1e-5, abs=1e-9)
    if order == "second":
        for name in ROW_FIGURES:
            assert figures[name] == pytest.approx(past(POWER_UP, name, 1.002), rel=1e-5), name
            assert not passes(POWER_UP, name, figures[name]), name


# Operating point against the transient
# YH carries lag_yh times the hidden node slow_low, which the transient
# leaves at VDDL after VDDL falls and the operating point puts at 0 V. With
# high_ohms at 1 TOhm, the internal node down_high does the same.

def test_power_up_operating_point_past_1_mv_from_the_transient_prints_no_figure(tmp_path):
    with pytest.raises(SpiceError, match="printed no figure vddl_off_yh_pulled_low_pct"):
        power_up(tmp_path, lag_yh=1.01e-3 / TYPICAL.vddl, high_ohms=1e12)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "the operating point of ldfu1l puts yh at" in log
    assert "the operating point of ldfu1l puts down_high at" in log


# Settling

def power_up_moving(tmp_path, **moves):
    parameters = {"move_yh": 0, "move_yl": 0, "move_up_x": 0, "move_step3": 0, "until_s": 1.0} | moves
    return output(POWER_UP, "universal_power_up_moving_cell.spice", tmp_path, parameters)


def test_power_up_nodes_that_keep_moving_just_past_1_mv_a_ms_print_no_figure(tmp_path):
    text = power_up_moving(tmp_path, move_yh=1.01, move_step3=1.01)
    assert transients(text) == 4 * len(power_up_cases())
    assert "power_up: hufl not settled after 4 transients" in text
    assert "power_up: hufl yh moves by" in text and "power_up: hufl step3 moves by" in text
    assert "hufl yl moves by" not in text
    with pytest.raises(SpiceError, match="printed no figure vddl_off_yh_pulled_low_pct"):
        spice.figures(text, POWER_UP_FIGURES, 25.0)


# ngspice's output

def test_good_power_up_output_gives_its_eight_figures():
    figures = spice.figures(case("universal_power_up_good.log").read_text(), POWER_UP_FIGURES, 25.0)
    assert list(figures) == POWER_UP_FIGURES
    assert figures["vddl_off_yh_pulled_high_pct"] == 100


@pytest.mark.parametrize("log, message", [
    ("truncated",    "printed no figure static_na"),
    ("twice",        "printed the figure static_na 2 times"),
    ("garbled",      "the figure vddl_off_vddh_na is garbled"),
    ("not_settled",  "printed no figure vddl_off_yh_pulled_low_pct"),
])
def test_bad_power_up_output_fails(log, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.figures(case(f"universal_power_up_{log}.log").read_text(), POWER_UP_FIGURES, 25.0)
