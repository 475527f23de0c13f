# ----------------------------------------------------------------------------
# schematic.py  idulc_levelup_1 schematic, cross-coupled level-up
# ----------------------------------------------------------------------------
"""Architecture, section 4.1. An lv inverter on VDDL makes AB. Two hv NMOS on
A and AB flip a cross-coupled pair of hv PMOS on VDDH, and an hv inverter on
VDDH buffers X to Y, so that Y follows A. VBB is carried and not used."""

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpMosParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

PORTS = {"A": "I", "Y": "O", "VDDL": "B", "VDDH": "B", "VSS": "B", "VBB": "B"}

# ----------------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------------

INPUT_N      = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
INPUT_P      = IhpMosParams(w=2.84 * µ, l=0.13 * µ)
PULL_DOWN_A  = IhpMosHvParams(w=9.36 * µ, l=0.45 * µ, ng=3)
PULL_DOWN_AB = IhpMosHvParams(w=3.76 * µ, l=0.45 * µ, ng=2)
LOAD_X       = IhpMosHvParams(w=0.75 * µ, l=0.40 * µ)
LOAD_XB      = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
OUTPUT_N     = IhpMosHvParams(w=1.63 * µ, l=0.45 * µ)
OUTPUT_P     = IhpMosHvParams(w=1.24 * µ, l=0.40 * µ)


@h.module
class idulc_levelup_1:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS, VBB = h.Inouts(4)
    AB, X, XB = h.Signals(3)

    # Input inverter on VDDL
    input_n      = LV_NMOS(INPUT_N)(d=AB, g=A, s=VSS, b=VSS)
    input_p      = LV_PMOS(INPUT_P)(d=AB, g=A, s=VDDL, b=VDDL)

    # Pull-downs
    pull_down_a  = HV_NMOS(PULL_DOWN_A)(d=X, g=A, s=VSS, b=VSS)
    pull_down_ab = HV_NMOS(PULL_DOWN_AB)(d=XB, g=AB, s=VSS, b=VSS)

    # Cross-coupled loads on VDDH
    load_x       = HV_PMOS(LOAD_X)(d=X, g=XB, s=VDDH, b=VDDH)
    load_xb      = HV_PMOS(LOAD_XB)(d=XB, g=X, s=VDDH, b=VDDH)

    # Output inverter on VDDH
    output_n     = HV_NMOS(OUTPUT_N)(d=Y, g=X, s=VSS, b=VSS)
    output_p     = HV_PMOS(OUTPUT_P)(d=Y, g=X, s=VDDH, b=VDDH)
