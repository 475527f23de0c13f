* ----------------------------------------------------------------------------
* universal_power_up_cell.spice  Stand-in for the power sequencing deck
* ----------------------------------------------------------------------------
* A stand-in for idulc_universal_1 on benches/universal_1_power_up.sp, whose
* figures follow by hand from the parameters below. The test sets every
* parameter in a file of its own. Each share is of the output's own supply.
*
*   lift_fast, droop_fast  YH off the rail of its pull with VDDL off, after
*                          a fast VDDH ramp (up_high lifted), above VSS when
*                          pulled to VSS and below VDDH when pulled to VDDH
*   lift_high, droop_high  the same with up_x high
*   lift_slow, droop_slow  the same in every other case with VDDL off
*   yl_block, yl_up        YL in block and up modes
*   yl_low                 YL in down mode with down_x low
*   yl_gap                 YL below VDDL in down mode with down_x high
*   held_high_na           VDDH current with VDDL off and up_x high, beside
*                          RVDDH
*   held_low_na            the same with up_x low
*   kept_high_na           VDDL current with VDDH off and down_x high,
*                          beside RVDDL
*   kept_low_na            the same with down_x low
*   input_high_na          VDDL current with both supplies up and AL high,
*                          beside RVDDL
*   input_low_na           the same with AL low
*   lag_yh, lag_yl         YH's share of the hidden node slow_low, and YL's
*                          of slow_high, in V/V
*   high_ohms              resistance through which down_high follows VDDL
*   lv_dip                 depth of upb below VSS, in V
*   lv_rise                height of up_ab above VDDL, in V
*   late_step3             rise of the internal node step3 in the last 1 ms,
*                          from 3 ms, in mV
*
* up_high, down_high, up_x and down_x each stand for a state here. upb and
* up_ab stand for the gate pairs of the lv devices, and every other
* internal node sits at VSS. A released YH is a Thevenin source of 1 MOhm
* whose level puts YH at its wanted value against the deck's 100 kOhm pull.
* The pull holds YH within 1/11 of VDDH of its rail whatever the level, so
* that the source tells the pull's rail by YH's own level without a balance
* point. The steps of high() are smooth, so that the transient's time step
* does not collapse at each threshold.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
.func high(value) {0.5*(1 + tanh(value/0.01))}

* ----------------------------------------------------------------------------
* Supplies, select code and input
* ----------------------------------------------------------------------------
BLOW_ON     low_on     VSS       V = high(v(VDDL) - 0.6)
BHIGH_ON    high_on    VSS       V = high(v(VDDH) - 1)
BDOWN       down_mode  VSS       V = (1 - high(v(S1) - v(VDDL)/2))*high(v(S0) - v(VDDL)/2)
BUP         up_mode    VSS       V = high(v(S1) - v(VDDL)/2)*(1 - high(v(S0) - v(VDDL)/2))
BAL         al_high    VSS       V = high(v(AL) - v(VDDL)/2)

* ----------------------------------------------------------------------------
* Latch up_x
* ----------------------------------------------------------------------------
* While VDDL is above 0.6 V, up_x is VDDH with AL high in up mode and VSS
* otherwise, through 1 MOhm. Below it, up_x holds its nearer rail.
CUP_X       up_x       VSS       1p
BUP_X       VSS        up_x      I = (v(VDDH)*(v(low_on)*v(up_mode)*v(al_high)
+                                  + (1 - v(low_on))*high(v(up_x) - v(VDDH)/2)) - v(up_x))/1meg

* ----------------------------------------------------------------------------
* Latch down_x
* ----------------------------------------------------------------------------
* While VDDH is above 1 V, down_x is VDDL with AH high in down mode and VSS
* otherwise, through 1 MOhm. Below it, down_x holds its nearer rail.
CDOWN_X     down_x     VSS       1p
BDOWN_X     VSS        down_x    I = (v(VDDL)*(v(high_on)*v(down_mode)*high(v(AH) - v(VDDH)/2)
+                                  + (1 - v(high_on))*high(v(down_x) - v(VDDL)/2)) - v(down_x))/1meg

* ----------------------------------------------------------------------------
* Ramp race up_high
* ----------------------------------------------------------------------------
* 1 pF from VDDH lifts up_high above 1 V on a 1 us ramp, and up_high then
* holds VDDH through 100 MOhm. A 1 ms ramp lifts it by 0.33 V at most, and
* it holds VSS.
CUP_HIGH    VDDH       up_high   1p
CUP_HIGHV   up_high    VSS       0.1p
BUP_HIGH    VSS        up_high   I = (v(VDDH)*high(v(up_high) - 1) - v(up_high))/100meg

* ----------------------------------------------------------------------------
* Slow nodes down_high, slow_low and slow_high
* ----------------------------------------------------------------------------
* down_high follows VDDL through high_ohms into 10 pF. With 1 TOhm its time
* constant is 10 s, as a node held by leakage alone, so that after VDDL
* falls it moves by 0.12 mV/ms at most, the transient counts it settled,
* and the operating point puts it at 0 V. slow_low and slow_high do the same
* from VDDL and VDDH always, and the deck neither watches nor seeds them,
* so that only YH and YL show their disagreement.
RDOWN_HIGH  down_high  VDDL      {high_ohms}
CDOWN_HIGH  down_high  VSS       10p
RSLOW_LOW   slow_low   VDDL      1t
CSLOW_LOW   slow_low   VSS       10p
RSLOW_HIGH  slow_high  VDDH      1t
CSLOW_HIGH  slow_high  VSS       10p

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* YH is driven to up_x through 1 kOhm with VDDL up in up mode, and released
* otherwise.
BRACED      raced      VSS       V = high(v(up_high) - 1)
BX_HIGH     x_high     VSS       V = high(v(up_x) - v(VDDH)/2)
BLIFT       lift       VSS       V = v(raced)*{lift_fast} + (1 - v(raced))*(v(x_high)*{lift_high}
+                                  + (1 - v(x_high))*{lift_slow})
BDROOP      droop      VSS       V = v(raced)*{droop_fast} + (1 - v(raced))*(v(x_high)*{droop_high}
+                                  + (1 - v(x_high))*{droop_slow})
BPULLED     pulled     VSS       V = high(v(YH) - v(VDDH)/2)
BWANTED     wanted     VSS       V = v(VDDH)*((1 - v(pulled))*v(lift) + v(pulled)*(1 - v(droop)))
+                                  + {lag_yh}*v(slow_low)
BDRIVEN     driven     VSS       V = v(low_on)*v(up_mode)
BYH         VSS        YH        I = v(driven)*(v(up_x) - v(YH))/1k
+                                  + (1 - v(driven))*(11*v(wanted) - 10*v(pulled)*v(VDDH) - v(YH))/1meg
CYH         YH         VSS       10f

BYL         YL         VSS       V = v(VDDL)*(v(down_mode)*(high(v(down_x) - v(VDDL)/2)*(1 - {yl_gap})
+                                  + (1 - high(v(down_x) - v(VDDL)/2))*{yl_low})
+                                  + v(up_mode)*{yl_up} + (1 - v(down_mode) - v(up_mode))*{yl_block})
+                                  + {lag_yl}*v(slow_high)

* ----------------------------------------------------------------------------
* Supply currents
* ----------------------------------------------------------------------------
* 1 GOhm draws 3.3 nA from VDDH and 1.2 nA from VDDL at the typical corner.
RVDDH       VDDH       VSS       1g
RVDDL       VDDL       VSS       1g
BVDDH       VDDH       VSS       I = 1e-9*(1 - v(low_on))*(v(x_high)*{held_high_na} + (1 - v(x_high))*{held_low_na})
BVDDL       VDDL       VSS       I = 1e-9*((1 - v(high_on))*(high(v(down_x) - v(VDDL)/2)*{kept_high_na}
+                                  + (1 - high(v(down_x) - v(VDDL)/2))*{kept_low_na})
+                                  + v(low_on)*v(high_on)*(v(al_high)*{input_high_na} + (1 - v(al_high))*{input_low_na}))

* ----------------------------------------------------------------------------
* Gate pairs of the lv devices
* ----------------------------------------------------------------------------
* upb, which the deck pairs with VDDL, lies lv_dip below VSS, and up_ab,
* which it pairs with up_a at VSS, lies lv_rise above VDDL. Every other net
* of these pairs sits at VSS. Each is a current into a resistor, because KLU
* can't seed a node that only a voltage source sets.
BUPB         VSS         upb      I = -{lv_dip}/1meg
RUPB         upb         VSS      1meg
BUP_AB       VSS         up_ab    I = (v(VDDL) + {lv_rise})/1meg
RUP_AB       up_ab       VSS      1meg

* ----------------------------------------------------------------------------
* Other internal nodes of the cell
* ----------------------------------------------------------------------------
RS0B         s0b         VSS  1meg
RS1B         s1b         VSS  1meg
RUP          up          VSS  1meg
RDOWN        down        VSS  1meg
RDOWNB       downb       VSS  1meg
RUP_HIGHB    up_highb    VSS  1meg
RDOWN_HIGHB  down_highb  VSS  1meg
RUP_A        up_a        VSS  1meg
RUP_XB       up_xb       VSS  1meg
RDRIVE_P     drive_p     VSS  1meg
RDRIVE_N     drive_n     VSS  1meg
RDOWN_A      down_a      VSS  1meg
RDOWN_AB     down_ab     VSS  1meg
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
* step3 rises by late_step3 over the last 1 ms of the deck's first
* transient alone, which tells whether the deck reads the movement in that
* window. The operating point puts it at VSS.
BSTEP3       VSS         step3  I = {late_step3}*1e-3*max(0, min(time, 4m) - 3m)/1m/1meg
RSTEP3       step3       VSS    1meg
.ends idulc_universal_1
