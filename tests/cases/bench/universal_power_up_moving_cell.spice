* ----------------------------------------------------------------------------
* universal_power_up_moving_cell.spice  Stand-in whose nodes move at set rates
* ----------------------------------------------------------------------------
* A stand-in for idulc_universal_1 for the settling loop of the power
* sequencing deck. YH, YL and the internal nodes up_x and step3 each rise
* from VSS at 1 us by move_NODE in mV/ms until the time until_s, and then
* stay. Each is at VSS at time 0, where the operating point puts it. The
* deck seeds up_x and step3, so each is a current into a resistor, because
* KLU can't seed a node that only a voltage source sets.
*
* 1 GOhm on each supply draws 3.3 nA from VDDH and 1.2 nA from VDDL at the
* typical corner, so that a settled run gives figures known by hand.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
.func rise(rate) {rate*1e-3*max(0, min(time, {until_s}) - 1u)/1m}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
RVDDH        VDDH        VSS  1g
RVDDL        VDDL        VSS  1g

* ----------------------------------------------------------------------------
* Moving nodes
* ----------------------------------------------------------------------------
BYH          YH          VSS  V = rise({move_yh})
BYL          YL          VSS  V = rise({move_yl})
BUP_X        VSS         up_x   I = rise({move_up_x})/1meg
RUP_X        up_x        VSS    1meg
BSTEP3       VSS         step3  I = rise({move_step3})/1meg
RSTEP3       step3       VSS    1meg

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
