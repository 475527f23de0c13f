# ----------------------------------------------------------------------------
# schematic.py  idulc_universal_1 schematic, universal converter
# ----------------------------------------------------------------------------
"""Architecture, section 4.3. A select decoder on VDDL makes the core-side
enables UP and DOWN with their complements, and a cross-coupled level-up of
each makes the pad-side enables UP_HIGH and DOWN_HIGH on VDDH.

In up mode an lv switch passes AL to the level-up of idulc_levelup_1, and a
three-state inverter on VDDH drives YH from its node UP_X. YH is released in
the other modes. In down mode an hv switch
passes AH to the level-down of idulc_leveldown_1, and an lv NOR of DOWNB and
its node DOWN_X drives YL, which is low in the other modes. The input of
each converter whose switch is off is held low by an NMOS on the switch's
own control.

The VDDL sense of idulc_levelup_1 makes VDDL_OFF, which is VDDH while VDDL
is off and forces both pad-side enables off and UP_X high. An inverter of
VDDH on VDDL makes VDDH_OFF, which is VDDL while VDDH is off and takes every
pad-side node to VSS, and an hv PMOS gated by VDDH holds DOWN_X at VDDL as
in idulc_leveldown_1, so that YL is 0 V then. VBB is carried and not used."""

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpMosParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

PORTS = {"AL": "I", "AH": "I", "S0": "I", "S1": "I", "YH": "O", "YL": "O",
         "VDDL": "B", "VDDH": "B", "VSS": "B", "VBB": "B"}

# ----------------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------------

# lv devices
LOGIC_N        = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
LOGIC_P        = IhpMosParams(w=0.45 * µ, l=0.13 * µ)
UP_PASS_N      = IhpMosParams(w=1.00 * µ, l=0.13 * µ)
UP_PASS_P      = IhpMosParams(w=1.50 * µ, l=0.13 * µ)
UP_HOLD        = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
UP_INPUT_N     = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
UP_INPUT_P     = IhpMosParams(w=1.80 * µ, l=0.13 * µ)
DOWN_LOAD_X    = IhpMosParams(w=2.80 * µ, l=0.13 * µ, ng=2)
DOWN_LOAD_XB   = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
YL_N_X         = IhpMosParams(w=2.20 * µ, l=0.13 * µ)
YL_N_DOWN      = IhpMosParams(w=0.30 * µ, l=0.13 * µ)
YL_P           = IhpMosParams(w=3.00 * µ, l=0.13 * µ, ng=2)
CLEAR_LV       = IhpMosParams(w=0.30 * µ, l=0.13 * µ)

# hv devices. The enable pull-downs are wide, so that the enables flip at
# VDDL 0.9 V with slow models at -40 C against loads of the smallest size.
ENABLE_PULL    = IhpMosHvParams(w=3.92 * µ, l=0.45 * µ, ng=2)
ENABLE_LOAD    = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
UP_PULL_A      = IhpMosHvParams(w=5.88 * µ, l=0.45 * µ, ng=3)
UP_PULL_AB     = IhpMosHvParams(w=3.92 * µ, l=0.45 * µ, ng=2)
UP_LOAD_X      = IhpMosHvParams(w=0.60 * µ, l=0.40 * µ)
UP_LOAD_XB     = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
OUTPUT_N       = IhpMosHvParams(w=1.40 * µ, l=0.45 * µ)
OUTPUT_P       = IhpMosHvParams(w=1.60 * µ, l=0.40 * µ, ng=2)
ENABLE_N       = IhpMosHvParams(w=1.96 * µ, l=0.45 * µ)
ENABLE_P       = IhpMosHvParams(w=2.40 * µ, l=0.40 * µ, ng=2)
DOWN_PASS_N    = IhpMosHvParams(w=1.00 * µ, l=0.45 * µ)
DOWN_PASS_P    = IhpMosHvParams(w=2.00 * µ, l=0.40 * µ, ng=2)
DOWN_HOLD      = IhpMosHvParams(w=0.30 * µ, l=0.45 * µ)
DOWN_INPUT_N   = IhpMosHvParams(w=0.30 * µ, l=0.45 * µ)
DOWN_INPUT_P   = IhpMosHvParams(w=4.80 * µ, l=0.40 * µ, ng=4)
DOWN_PULL_A    = IhpMosHvParams(w=5.88 * µ, l=0.45 * µ, ng=3)
DOWN_PULL_AB   = IhpMosHvParams(w=1.41 * µ, l=0.45 * µ)
CHAIN          = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
MIRROR         = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
SENSE_N        = IhpMosHvParams(w=0.30 * µ, l=0.45 * µ)
SENSE_P        = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
FORCE          = IhpMosHvParams(w=0.30 * µ, l=0.45 * µ)
CLEAR_HV       = IhpMosHvParams(w=0.30 * µ, l=0.45 * µ)
HOLD_DRIVE     = IhpMosHvParams(w=0.30 * µ, l=0.40 * µ)
FOLLOW_DRIVE   = IhpMosHvParams(w=0.80 * µ, l=0.40 * µ)


@h.module
class idulc_universal_1:
    AL, AH, S0, S1 = h.Inputs(4)
    YH, YL = h.Outputs(2)
    VDDL, VDDH, VSS, VBB = h.Inouts(4)
    S0B, S1B, UP, UPB, DOWN, DOWNB = h.Signals(6)
    UP_HIGH, UP_HIGHB, DOWN_HIGH, DOWN_HIGHB = h.Signals(4)
    UP_A, UP_AB, UP_X, UP_XB, DRIVE_P, DRIVE_N = h.Signals(6)
    DOWN_A, DOWN_AB, DOWN_X, DOWN_XB, YL_STACK = h.Signals(5)
    VDDL_OFF, VDDH_OFF, BIAS, STEP1, STEP2, STEP3 = h.Signals(6)

    # ------------------------------------------------------------------------
    # lv devices
    # ------------------------------------------------------------------------

    # Select inverters
    s0_inverter_n           = LV_NMOS(LOGIC_N)(d=S0B, g=S0, s=VSS, b=VSS)
    s0_inverter_p           = LV_PMOS(LOGIC_P)(d=S0B, g=S0, s=VDDL, b=VDDL)
    s1_inverter_n           = LV_NMOS(LOGIC_N)(d=S1B, g=S1, s=VSS, b=VSS)
    s1_inverter_p           = LV_PMOS(LOGIC_P)(d=S1B, g=S1, s=VDDL, b=VDDL)

    # Pass gates make UPB and DOWNB, so that no node lies between two series
    # devices that are both off and drifts by leakage.

    # Up decoder, UPB is S1B while S0 is low
    up_select_n             = LV_NMOS(LOGIC_N)(d=UPB, g=S0B, s=S1B, b=VSS)
    up_select_p             = LV_PMOS(LOGIC_P)(d=UPB, g=S0, s=S1B, b=VDDL)
    up_select_set           = LV_PMOS(LOGIC_P)(d=UPB, g=S0B, s=VDDL, b=VDDL)
    up_inverter_n           = LV_NMOS(LOGIC_N)(d=UP, g=UPB, s=VSS, b=VSS)
    up_inverter_p           = LV_PMOS(LOGIC_P)(d=UP, g=UPB, s=VDDL, b=VDDL)

    # Down decoder, DOWNB is S0B while S1 is low
    down_select_n           = LV_NMOS(LOGIC_N)(d=DOWNB, g=S1B, s=S0B, b=VSS)
    down_select_p           = LV_PMOS(LOGIC_P)(d=DOWNB, g=S1, s=S0B, b=VDDL)
    down_select_set         = LV_PMOS(LOGIC_P)(d=DOWNB, g=S1B, s=VDDL, b=VDDL)
    down_inverter_n         = LV_NMOS(LOGIC_N)(d=DOWN, g=DOWNB, s=VSS, b=VSS)
    down_inverter_p         = LV_PMOS(LOGIC_P)(d=DOWN, g=DOWNB, s=VDDL, b=VDDL)

    # Up switch and its hold
    up_pass_n               = LV_NMOS(UP_PASS_N)(d=UP_A, g=UP, s=AL, b=VSS)
    up_pass_p               = LV_PMOS(UP_PASS_P)(d=UP_A, g=UPB, s=AL, b=VDDL)
    up_hold                 = LV_NMOS(UP_HOLD)(d=UP_A, g=UPB, s=VSS, b=VSS)

    # Up converter input inverter
    up_input_n              = LV_NMOS(UP_INPUT_N)(d=UP_AB, g=UP_A, s=VSS, b=VSS)
    up_input_p              = LV_PMOS(UP_INPUT_P)(d=UP_AB, g=UP_A, s=VDDL, b=VDDL)

    # Down converter loads on VDDL
    down_load_x             = LV_PMOS(DOWN_LOAD_X)(d=DOWN_X, g=DOWN_XB, s=VDDL, b=VDDL)
    down_load_xb            = LV_PMOS(DOWN_LOAD_XB)(d=DOWN_XB, g=DOWN_X, s=VDDL, b=VDDL)

    # YL, DOWNB nor DOWN_X, with YL_STACK tied low in the other modes
    yl_n_x                  = LV_NMOS(YL_N_X)(d=YL, g=DOWN_X, s=VSS, b=VSS)
    yl_n_down               = LV_NMOS(YL_N_DOWN)(d=YL, g=DOWNB, s=VSS, b=VSS)
    yl_p_down               = LV_PMOS(YL_P)(d=YL_STACK, g=DOWNB, s=VDDL, b=VDDL)
    yl_p_x                  = LV_PMOS(YL_P)(d=YL, g=DOWN_X, s=YL_STACK, b=VDDL)
    yl_tie                  = LV_NMOS(LOGIC_N)(d=YL_STACK, g=DOWNB, s=VSS, b=VSS)

    # VDDH off, clear of DOWN_XB
    clear_down_xb           = LV_NMOS(CLEAR_LV)(d=DOWN_XB, g=VDDH_OFF, s=VSS, b=VSS)

    # ------------------------------------------------------------------------
    # hv devices
    # ------------------------------------------------------------------------

    # Up enable level-up on VDDH
    up_enable_pull_down     = HV_NMOS(ENABLE_PULL)(d=UP_HIGHB, g=UP, s=VSS, b=VSS)
    up_enable_pull_down_b   = HV_NMOS(ENABLE_PULL)(d=UP_HIGH, g=UPB, s=VSS, b=VSS)
    up_enable_load          = HV_PMOS(ENABLE_LOAD)(d=UP_HIGH, g=UP_HIGHB, s=VDDH, b=VDDH)
    up_enable_load_b        = HV_PMOS(ENABLE_LOAD)(d=UP_HIGHB, g=UP_HIGH, s=VDDH, b=VDDH)

    # Down enable level-up on VDDH
    down_enable_pull_down   = HV_NMOS(ENABLE_PULL)(d=DOWN_HIGHB, g=DOWN, s=VSS, b=VSS)
    down_enable_pull_down_b = HV_NMOS(ENABLE_PULL)(d=DOWN_HIGH, g=DOWNB, s=VSS, b=VSS)
    down_enable_load        = HV_PMOS(ENABLE_LOAD)(d=DOWN_HIGH, g=DOWN_HIGHB, s=VDDH, b=VDDH)
    down_enable_load_b      = HV_PMOS(ENABLE_LOAD)(d=DOWN_HIGHB, g=DOWN_HIGH, s=VDDH, b=VDDH)

    # Up converter pull-downs and loads
    up_pull_down_a          = HV_NMOS(UP_PULL_A)(d=UP_X, g=UP_A, s=VSS, b=VSS)
    up_pull_down_ab         = HV_NMOS(UP_PULL_AB)(d=UP_XB, g=UP_AB, s=VSS, b=VSS)
    up_load_x               = HV_PMOS(UP_LOAD_X)(d=UP_X, g=UP_XB, s=VDDH, b=VDDH)
    up_load_xb              = HV_PMOS(UP_LOAD_XB)(d=UP_XB, g=UP_X, s=VDDH, b=VDDH)

    # YH driver, a three-state inverter. The PMOS enable sits at the rail, so
    # that DRIVE_P stays at VDDH while YH switches, and a small PMOS holds
    # DRIVE_P there while YH is released, so that the node is not left to
    # leakage between two PMOS that are off. The NMOS enable sits at YH,
    # because UP_X is high whenever YH is released: the data NMOS then holds
    # DRIVE_N at VSS, where the other order left it to leakage below YH.
    # While YH is driven high, a PMOS on UP_X takes DRIVE_N up to YH, which
    # the NMOS enable passes only to a threshold below. The enable devices
    # are the wider of each pair, because their gates do not switch with
    # the data.
    enable_p                = HV_PMOS(ENABLE_P)(d=DRIVE_P, g=UP_HIGHB, s=VDDH, b=VDDH)
    output_p                = HV_PMOS(OUTPUT_P)(d=YH, g=UP_X, s=DRIVE_P, b=VDDH)
    enable_n                = HV_NMOS(ENABLE_N)(d=YH, g=UP_HIGH, s=DRIVE_N, b=VSS)
    output_n                = HV_NMOS(OUTPUT_N)(d=DRIVE_N, g=UP_X, s=VSS, b=VSS)
    hold_drive              = HV_PMOS(HOLD_DRIVE)(d=DRIVE_P, g=UP_HIGH, s=VDDH, b=VDDH)
    follow_drive            = HV_PMOS(FOLLOW_DRIVE)(d=DRIVE_N, g=UP_X, s=YH, b=VDDH)

    # Down switch and its hold
    down_pass_n             = HV_NMOS(DOWN_PASS_N)(d=DOWN_A, g=DOWN_HIGH, s=AH, b=VSS)
    down_pass_p             = HV_PMOS(DOWN_PASS_P)(d=DOWN_A, g=DOWN_HIGHB, s=AH, b=VDDH)
    down_hold               = HV_NMOS(DOWN_HOLD)(d=DOWN_A, g=DOWN_HIGHB, s=VSS, b=VSS)

    # Down converter input inverter and pull-downs
    down_input_n            = HV_NMOS(DOWN_INPUT_N)(d=DOWN_AB, g=DOWN_A, s=VSS, b=VSS)
    down_input_p            = HV_PMOS(DOWN_INPUT_P)(d=DOWN_AB, g=DOWN_A, s=VDDH, b=VDDH)
    down_pull_down_a        = HV_NMOS(DOWN_PULL_A)(d=DOWN_X, g=DOWN_A, s=VSS, b=VSS)
    down_pull_down_ab       = HV_NMOS(DOWN_PULL_AB)(d=DOWN_XB, g=DOWN_AB, s=VSS, b=VSS)

    # Bias chain, VDDH to VSS
    bias_top                = HV_PMOS(CHAIN)(d=BIAS, g=BIAS, s=VDDH, b=VDDH)
    bias_1                  = HV_PMOS(CHAIN)(d=STEP1, g=STEP1, s=BIAS, b=VDDH)
    bias_2                  = HV_PMOS(CHAIN)(d=STEP2, g=STEP2, s=STEP1, b=VDDH)
    bias_3                  = HV_PMOS(CHAIN)(d=STEP3, g=STEP3, s=STEP2, b=VDDH)
    bias_4                  = HV_PMOS(CHAIN)(d=VSS, g=VSS, s=STEP3, b=VDDH)

    # VDDL sense, VDDL_OFF high while VDDL is off
    mirror                  = HV_PMOS(MIRROR)(d=VDDL_OFF, g=BIAS, s=VDDH, b=VDDH)
    vddl_sense              = HV_NMOS(SENSE_N)(d=VDDL_OFF, g=VDDL, s=VSS, b=VSS)
    force_up                = HV_NMOS(FORCE)(d=UP_HIGH, g=VDDL_OFF, s=VSS, b=VSS)
    force_down              = HV_NMOS(FORCE)(d=DOWN_HIGH, g=VDDL_OFF, s=VSS, b=VSS)
    force_x                 = HV_NMOS(FORCE)(d=UP_XB, g=VDDL_OFF, s=VSS, b=VSS)

    # VDDH sense, VDDH_OFF high while VDDH is off
    vddh_off_p              = HV_PMOS(SENSE_P)(d=VDDH_OFF, g=VDDH, s=VDDL, b=VDDL)
    vddh_off_n              = HV_NMOS(SENSE_N)(d=VDDH_OFF, g=VDDH, s=VSS, b=VSS)
    vddh_sense              = HV_PMOS(SENSE_P)(d=DOWN_X, g=VDDH, s=VDDL, b=VDDL)

    # VDDH off, pad-side nodes to VSS. Each equalizer joins the two nodes of a
    # latch, one of which a pull-down gated from VDDL already holds low. The
    # chain is cleared too, because a VDDH ramp couples its nodes below VSS
    # and only leakage would bring them back.
    equalize_up             = HV_NMOS(CLEAR_HV)(d=UP_HIGH, g=VDDH_OFF, s=UP_HIGHB, b=VSS)
    equalize_down           = HV_NMOS(CLEAR_HV)(d=DOWN_HIGH, g=VDDH_OFF, s=DOWN_HIGHB, b=VSS)
    equalize_x              = HV_NMOS(CLEAR_HV)(d=UP_X, g=VDDH_OFF, s=UP_XB, b=VSS)
    clear_drive             = HV_NMOS(CLEAR_HV)(d=DRIVE_N, g=VDDH_OFF, s=VSS, b=VSS)
    clear_drive_p           = HV_NMOS(CLEAR_HV)(d=DRIVE_P, g=VDDH_OFF, s=VSS, b=VSS)
    clear_down_a            = HV_NMOS(CLEAR_HV)(d=DOWN_A, g=VDDH_OFF, s=VSS, b=VSS)
    clear_down_ab           = HV_NMOS(CLEAR_HV)(d=DOWN_AB, g=VDDH_OFF, s=VSS, b=VSS)
    clear_bias              = HV_NMOS(CLEAR_HV)(d=BIAS, g=VDDH_OFF, s=VSS, b=VSS)
    clear_step1             = HV_NMOS(CLEAR_HV)(d=STEP1, g=VDDH_OFF, s=VSS, b=VSS)
    clear_step2             = HV_NMOS(CLEAR_HV)(d=STEP2, g=VDDH_OFF, s=VSS, b=VSS)
    clear_step3             = HV_NMOS(CLEAR_HV)(d=STEP3, g=VDDH_OFF, s=VSS, b=VSS)
