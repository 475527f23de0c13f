# ----------------------------------------------------------------------------
# test_switch_off_hand.py  Switch-off charge against a hand calculation
# ----------------------------------------------------------------------------
"""The switch-off charge of the mode-change bench, calculated by hand.

The figure ah_switch_off_fc at the slow corner comes from the AH switch-off
with AH low, where the down switch's NMOS turns off from full inversion and
its PMOS stays off. The enable level-up pulls DOWN_HIGH down before
DOWN_HIGHB rises, so the NMOS closes first. AH then gives the terms below,
each from the kit's model parameters, the schematic's sizes and the
extraction's coupling capacitance, with C_OV the gate overlap of one side
of a device, C_CH its gate-channel capacitance and V_T the NMOS threshold.

| Term | Charge drawn from AH |
|---|---|
| NMOS overlap on AH | C_OV(N) VDDH, as its gate falls by VDDH |
| NMOS channel and overlap on DOWN_A | (C_CH(N) + C_OV(N)) (VDDH - V_T), which reach AH through the channel until it closes |
| PMOS overlap on AH | -C_OV(P) VDDH, as its gate rises by VDDH |
| wiring from AH to the enables | (C(AH, DOWN_HIGH) - C(AH, DOWN_HIGHB)) VDDH |
| the hold's overlap | 0, because its gate DOWN_HIGHB rises after the NMOS closes |
| junctions | 0, because AH and DOWN_A stay at 0 V |

The terms give 5.15 fC against the bench's 5.32 fC. The bench's figure is
the largest over its changes and comes from the change from down to up
mode, where the up enables also couple to AH. The other changes that leave
down mode give 4.86 fC and 4.89 fC. The measurement is held within a factor
of 1.4 of the hand value either way, which catches a factor of 2 and a
swapped sign. V_T is 0.65 V, the threshold of sg13_hv_nmos at the slow
corner by linear extrapolation from the point of highest transconductance
with 50 mV across the channel. A change of 0.1 V in it moves the hand value
by 4 %.

The AL figure cannot be held so. With AL high, UPB rises an inverter
ahead of UP. Its rise returns about 1.9 fC through the PMOS half of the
switch until that half closes, the fall of UP then draws about 0.9 fC, and
the NMOS half feeds the hold as a source follower while UP falls, because
the hold closes with the PMOS half. The figure is what is left of these,
-0.43 fC at the slow corner and +3.6 fC with fast models at VDDH 3.60 V and
125 C. It is held within the sum of the magnitudes of every gate coupling
of the up switch and hold, 5.2 fC, which the 67 fC of a hold that conducts
from AL for 1.5 ns exceeds.
"""

import ast
import os
import re
from pathlib import Path

from idulc import cells, results

ROOT      = Path(__file__).resolve().parent.parent.parent
CELL      = "idulc_universal_1"
BENCH     = "universal_1_mode_change"
CORNER    = "slow_1p08V_3p00V_125C"
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / CELL / "schematic.py"
MODELS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

EPSILON_OX = 3.9 * 8.8542e-12
HV_NMOS_VT = 0.65
FACTOR     = 1.4


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def bench_figures():
    """The mode-change figures at the slow corner, from signoff's run."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build"
    record = results.one(BENCH, CORNER)
    assert (record["cell"], record["bench"], record["corner"]) == (CELL, BENCH, CORNER)
    return record["figures"]


def corner_factors(kind, process):
    """{name: value} of the .param lines of the kit's PROCESS section for KIND (lv, hv)."""
    text = (MODELS / f"cornerMOS{kind}.lib").read_text()
    section = re.search(rf"(?ms)^\.LIB mos_{process}\s*$(.*?)^\.ENDL mos_{process}\b", text)
    assert section, f"cornerMOS{kind}.lib has no section mos_{process}"
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*\.param\s+(\w+)\s*=\s*(\S+)", section[1])}


def model(kind, device, process):
    """The kit's PSP parameters of sg13g2_KIND_DEVICE at PROCESS, for an extracted device."""
    text = (MODELS / f"sg13g2_mos{kind}_parm.lib").read_text().replace("\n+", " ")
    card = re.search(rf"(?m)^\.model sg13g2_{kind}_{device}_psp psp103va\b(.*)$", text)
    assert card, f"the kit has no model sg13g2_{kind}_{device}_psp"
    names = corner_factors(kind, process) | {"pre_layout": 0.0, "ng": 1.0}
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card[1]):
        expression = value.strip("'")
        if re.fullmatch(r"[\w.+\-*/() ]+", expression):
            try:
                found[key.lower()] = float(eval(expression, {"__builtins__": {}}, names))
            except (NameError, SyntaxError, TypeError):
                pass
    return found


def size(name):
    """(W, L, NG) in m of the schematic's size NAME."""
    for node in ast.parse(SCHEMATIC.read_text()).body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets] == [name]:
            words = {keyword.arg: keyword.value for keyword in node.value.keywords}
            micro = [float(ast.unparse(words[key]).split("*")[0]) * 1e-6 for key in ("w", "l")]
            count = int(ast.literal_eval(words["ng"])) if "ng" in words else 1
            return micro[0], micro[1], count
    raise AssertionError(f"{SCHEMATIC} has no size {name}")


def coupling(one, two):
    """The extraction's capacitance between nets ONE and TWO, in F."""
    total = 0.0
    for first, second, value in re.findall(r"(?m)^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", NETLIST.read_text()):
        if {first.lower(), second.lower()} == {one.lower(), two.lower()}:
            total += float(value)
    assert total > 0, f"{NETLIST} holds no capacitance between {one} and {two}"
    return total


# ----------------------------------------------------------------------------
# Gate capacitance, as PSP 103 scales it
# ----------------------------------------------------------------------------
# The effective sizes are those of PSP 103's charge model for one finger,
# LEcv = L - 2 LAP + DLQ and WEcv = W - 2 WOT + DWQ, clipped at 1 nm. The
# overlap of one side is EPSOX WEcv LOV / TOXOV, and the outer fringe of one
# side CFRW (W + DWQ)/1 um.

def per_finger(parameters, width, length, fingers):
    finger = width / fingers
    return (max(length - 2 * parameters["lap"] + parameters["dlq"], 1e-9),
            max(finger - 2 * parameters["wot"] + parameters["dwq"], 1e-9),
            finger + parameters["dwq"])


def overlap(parameters, width, length, fingers=1):
    """Gate overlap and outer fringe of one side of a device, in F."""
    _, effective, fringe_width = per_finger(parameters, width, length, fingers)
    one = EPSILON_OX * effective * parameters["lov"] / parameters["toxovo"]
    one += parameters.get("cfrw", 0.0) * fringe_width / 1e-6
    return fingers * one


def channel(parameters, width, length, fingers=1):
    """Gate-channel capacitance of a device, in F."""
    effective_length, effective_width, _ = per_finger(parameters, width, length, fingers)
    return fingers * EPSILON_OX * effective_width * effective_length / parameters["toxo"]


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def ah_switch_off_terms(corner):
    """{term: charge drawn from AH in fC} of the AH switch-off with AH low."""
    nmos = model("hv", "nmos", corner.process)
    pmos = model("hv", "pmos", corner.process)
    n_width, n_length, n_fingers = size("DOWN_PASS_N")
    p_width, p_length, p_fingers = size("DOWN_PASS_P")
    vddh = corner.vddh
    n_overlap = overlap(nmos, n_width, n_length, n_fingers)
    n_channel = channel(nmos, n_width, n_length, n_fingers)
    p_overlap = overlap(pmos, p_width, p_length, p_fingers)
    wiring = coupling("AH", "down_high") - coupling("AH", "down_highb")
    return {"nmos overlap":  1e15 * n_overlap * vddh,
            "nmos channel":  1e15 * (n_channel + n_overlap) * (vddh - HV_NMOS_VT),
            "pmos overlap": -1e15 * p_overlap * vddh,
            "wiring":        1e15 * wiring * vddh,
            "hold overlap":  0.0,
            "junctions":     0.0}


def al_coupling_fc(corner):
    """The sum of the magnitudes of every gate coupling of the up switch and hold to AL, in fC."""
    nmos = model("lv", "nmos", corner.process)
    pmos = model("lv", "pmos", corner.process)
    n_width, n_length, _ = size("UP_PASS_N")
    p_width, p_length, _ = size("UP_PASS_P")
    h_width, h_length, _ = size("UP_HOLD")
    farads = (2 * overlap(nmos, n_width, n_length) + channel(nmos, n_width, n_length)
              + 2 * overlap(pmos, p_width, p_length) + channel(pmos, p_width, p_length)
              + overlap(nmos, h_width, h_length) + channel(nmos, h_width, h_length)
              + coupling("AL", "up") + coupling("AL", "upb") + coupling("up_a", "up") + coupling("up_a", "upb"))
    return 1e15 * farads * corner.vddl


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_ah_switch_off_charge_agrees_with_the_hand_calculation():
    corner = cells.corner(CORNER)
    expected = sum(ah_switch_off_terms(corner).values())
    measured = bench_figures()["ah_switch_off_fc"]
    assert expected > 0
    assert expected / FACTOR <= measured <= expected * FACTOR, (measured, ah_switch_off_terms(corner))


def test_hand_calculation_is_led_by_the_nmos_channel():
    terms = ah_switch_off_terms(cells.corner(CORNER))
    assert max(terms, key=terms.get) == "nmos channel"
    assert terms["nmos channel"] > 0.5 * sum(terms.values())


def test_al_switch_off_charge_stays_within_the_gate_coupling_of_its_switch():
    corner = cells.corner(CORNER)
    bound = al_coupling_fc(corner)
    measured = bench_figures()["al_switch_off_fc"]
    assert abs(measured) <= bound, (measured, bound)
