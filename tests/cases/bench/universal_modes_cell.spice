* ----------------------------------------------------------------------------
* universal_modes_cell.spice  Stand-in for the modes deck
* ----------------------------------------------------------------------------
* A stand-in for idulc_universal_1 on benches/universal_1_modes.sp, whose
* figures follow by hand from the parameters below. The test sets every
* parameter in a file of its own. Each share is of the output's own supply.
*
*   lift_00, lift_11, lift_down     YH above VSS, released and pulled to VSS,
*                                   in block mode 00, block mode 11 and down
*                                   mode
*   droop_00, droop_11, droop_down  YH below VDDH, released and pulled to
*                                   VDDH, in the same modes
*   yl_00, yl_11, yl_up             YL in block mode 00, block mode 11 and up
*                                   mode
*   yl_low                          YL in down mode with AH low
*   yl_gap                          YL below VDDL in down mode with AH high
*   al_share                        added to every share above with AL high
*   ah_share                        added to every share above with AH high,
*                                   except the two of YL in down mode
*   late_step3                      rise of the internal node step3 in the
*                                   last 1 us, from 4 us, in mV
*
* A released YH is a Thevenin source of 1 MOhm whose level puts YH at its
* wanted value against the deck's 100 kOhm pull. The pull holds YH within 1/11
* of VDDH of its rail whatever the level, so that the source tells the pull's
* rail by YH's own level without a balance point. The steps of high() are
* smooth, so that the solver meets no corner. The stand-in's own nodes have
* names that the cell does not use, and every internal node of the cell is
* here too.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
.func high(value) {0.5*(1 + tanh(value/0.01))}

* ----------------------------------------------------------------------------
* Select code and inputs
* ----------------------------------------------------------------------------
BBLOCK00  block_00   VSS   V = (1 - high(v(S1) - v(VDDL)/2))*(1 - high(v(S0) - v(VDDL)/2))
BBLOCK11  block_11   VSS   V = high(v(S1) - v(VDDL)/2)*high(v(S0) - v(VDDL)/2)
BDOWN     down_mode  VSS   V = (1 - high(v(S1) - v(VDDL)/2))*high(v(S0) - v(VDDL)/2)
BUP       up_mode    VSS   V = high(v(S1) - v(VDDL)/2)*(1 - high(v(S0) - v(VDDL)/2))
BAL       al_high    VSS   V = high(v(AL) - v(VDDL)/2)
BAH       ah_high    VSS   V = high(v(AH) - v(VDDH)/2)

* ----------------------------------------------------------------------------
* Shares
* ----------------------------------------------------------------------------
BLIFT     lift       VSS   V = v(block_00)*{lift_00} + v(block_11)*{lift_11} + v(down_mode)*{lift_down}
+                            + v(al_high)*{al_share} + v(ah_high)*{ah_share}
BDROOP    droop      VSS   V = v(block_00)*{droop_00} + v(block_11)*{droop_11} + v(down_mode)*{droop_down}
+                            + v(al_high)*{al_share} + v(ah_high)*{ah_share}
BSHARE    share      VSS   V = v(block_00)*{yl_00} + v(block_11)*{yl_11} + v(up_mode)*{yl_up}
+                            + (1 - v(down_mode))*(v(al_high)*{al_share} + v(ah_high)*{ah_share})
+                            + v(down_mode)*(v(ah_high)*(1 - {yl_gap} - v(al_high)*{al_share})
+                            + (1 - v(ah_high))*({yl_low} + v(al_high)*{al_share}))

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* In up mode YH follows AL through 1 kOhm, and the deck leaves it open.
BPULLED   pulled     VSS   V = high(v(YH) - v(VDDH)/2)
BWANTED   wanted     VSS   V = v(VDDH)*((1 - v(pulled))*v(lift) + v(pulled)*(1 - v(droop)))
BYH       VSS        YH    I = v(up_mode)*(v(VDDH)*v(al_high) - v(YH))/1k
+                            + (1 - v(up_mode))*(11*v(wanted) - 10*v(pulled)*v(VDDH) - v(YH))/1meg
CYH       YH         VSS   10f
BYL       YL         VSS   V = v(VDDL)*v(share)

* ----------------------------------------------------------------------------
* Internal nodes of the cell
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

* ----------------------------------------------------------------------------
* A node that moves late
* ----------------------------------------------------------------------------
* step3 rises by late_step3 over the deck's last 1 us alone, which tells
* whether the deck reads the movement in that window. It is a current into
* a resistor, as the other internal nodes are.
BSTEP3       VSS         step3  I = {late_step3}*1e-3*max(0, time - 4u)/1u/1meg
RSTEP3       step3       VSS    1meg
.ends idulc_universal_1
