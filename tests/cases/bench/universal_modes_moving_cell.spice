* ----------------------------------------------------------------------------
* universal_modes_moving_cell.spice  Stand-in whose nodes move at set rates
* ----------------------------------------------------------------------------
* A stand-in for idulc_universal_1 for the settling check of the modes deck.
* YH, YL and step3 (an internal node that the deck watches) each rise from
* VSS at time 0 by move_NODE in mV/us. Every other node of the cell sits at
* VSS, so that a settled run gives figures known by hand.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB

* ----------------------------------------------------------------------------
* Moving nodes
* ----------------------------------------------------------------------------
BYH          YH          VSS  V = {move_yh}*1e-3*time/1u
BYL          YL          VSS  V = {move_yl}*1e-3*time/1u
BSTEP3       step3       VSS  V = {move_step3}*1e-3*time/1u

* ----------------------------------------------------------------------------
* Other internal nodes of the cell
* ----------------------------------------------------------------------------
RS0B         s0b         VSS  1meg
RS1B         s1b         VSS  1meg
RUP          up          VSS  1meg
RUPB         upb         VSS  1meg
RDOWN        down        VSS  1meg
RDOWNB       downb       VSS  1meg
RUP_HIGH     up_high     VSS  1meg
RUP_HIGHB    up_highb    VSS  1meg
RDOWN_HIGH   down_high   VSS  1meg
RDOWN_HIGHB  down_highb  VSS  1meg
RUP_A        up_a        VSS  1meg
RUP_AB       up_ab       VSS  1meg
RUP_X        up_x        VSS  1meg
RUP_XB       up_xb       VSS  1meg
RDRIVE_P     drive_p     VSS  1meg
RDRIVE_N     drive_n     VSS  1meg
RDOWN_A      down_a      VSS  1meg
RDOWN_AB     down_ab     VSS  1meg
RDOWN_X      down_x      VSS  1meg
RDOWN_XB     down_xb     VSS  1meg
RYL_STACK    yl_stack    VSS  1meg
RVDDL_OFF    vddl_off    VSS  1meg
RVDDH_OFF    vddh_off    VSS  1meg
RBIAS        bias        VSS  1meg
RSTEP1       step1       VSS  1meg
RSTEP2       step2       VSS  1meg
.ends idulc_universal_1
