# ----------------------------------------------------------------------------
# inverter.py  Test schematic, an lv inverter
# ----------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

PORTS = {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}


@h.module
class test_inverter:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)
    pull_down = LV_NMOS(IhpMosParams(w=0.74 * µ, l=0.13 * µ))(d=Y, g=A, s=VSS, b=VSS)
    pull_up   = LV_PMOS(IhpMosParams(w=1.12 * µ, l=0.13 * µ, ng=2))(d=Y, g=A, s=VDD, b=VDD)
