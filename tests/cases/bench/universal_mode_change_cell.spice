* ----------------------------------------------------------------------------
* universal_mode_change_cell.spice  Stand-in for the mode-change deck
* ----------------------------------------------------------------------------
* A stand-in for idulc_universal_1 on benches/universal_1_mode_change.sp,
* whose figures follow by hand from the parameters below. The test sets
* every parameter in a file of its own.
*
*   al_low_fc, al_high_fc      charge drawn from AL at each change that
*                              leaves up mode, with AL low and high
*   al_first_fc, al_last_fc    added to it at the first such change (before
*                              50 ns) and at the last (after 150 ns)
*   ah_low_fc, ah_high_fc      the same of AH at each change that leaves
*   ah_first_fc, ah_last_fc    down mode, the last after 130 ns
*   short_us, short_ns         a hold that closes before its switch opens,
*                              below
*   yh_dip_low, yh_dip_high    a bump of YH toward the other rail on
*                              entering up mode, with AL low and high,
*                              share of VDDH
*   yl_bump_low, yl_bump_high  a bump of YL above its level on entering
*                              down mode, with AH low and high, share of
*                              VDDL
*   yh_load_f                  the stand-in's own capacitance on YH
*
* Each select is read as its share of VDDL. Up mode is the share of S1 less
* that of S0 and down mode the reverse, neither below 0, so a mode follows
* the straight select edges and a change of both selects together passes
* through no other mode. A lag of each
* mode follows it with a time constant of 0.5 ns. An input draws its charge
* q as the current q (lag - mode)/0.5 ns while the lag lies above the mode,
* which it does only on leaving the mode, and the integral of that current
* is q.
*
* The short joins an input to VSS through short_us while the switch is
* still on and the hold already on. The switch follows the mode with the
* time constant short_ns and the hold with 0.1 ns.
*
* YH follows AL's level on VDDH through 100 Ohm in up mode, with the bump
* 4 x (1 - x) of the up lag x while the lag lies below the mode, on
* entering the mode. The bump's height is 1. YH is released in the other
* modes. YL is AH's level on VDDL in down mode, with the same bump of the
* down lag, and 0 V in the other modes.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
.func high(value) {0.5*(1 + tanh(value/0.01))}
.func share(value) {min(1, max(0, value))}
.func bump(mode, lag) {(mode > lag ? 4*lag*(1 - lag) : 0)}

* ----------------------------------------------------------------------------
* Modes and inputs
* ----------------------------------------------------------------------------
BS0        s0_share     VSS  V = share(v(S0)/v(VDDL))
BS1        s1_share     VSS  V = share(v(S1)/v(VDDL))
BUP        up_mode      VSS  V = max(0, v(s1_share) - v(s0_share))
BDOWN      down_mode    VSS  V = max(0, v(s0_share) - v(s1_share))
BAL        al_high      VSS  V = high(v(AL) - v(VDDL)/2)
BAH        ah_high      VSS  V = high(v(AH) - v(VDDH)/2)

* ----------------------------------------------------------------------------
* Lags
* ----------------------------------------------------------------------------
RUPLAG       up_mode      up_lag       1k
CUPLAG       up_lag       VSS          0.5p
RDOWNLAG     down_mode    down_lag     1k
CDOWNLAG     down_lag     VSS          0.5p

RUPSWITCH    up_mode      up_switch    1k
CUPSWITCH    up_switch    VSS          {short_ns*1p}
RUPHOLD      up_mode      up_hold      1k
CUPHOLD      up_hold      VSS          0.1p
RDOWNSWITCH  down_mode    down_switch  1k
CDOWNSWITCH  down_switch  VSS          {short_ns*1p}
RDOWNHOLD    down_mode    down_hold    1k
CDOWNHOLD    down_hold    VSS          0.1p

* ----------------------------------------------------------------------------
* Switch-off charge
* ----------------------------------------------------------------------------
BALQ       al_q         VSS  V = {al_low_fc}*(1 - v(al_high)) + {al_high_fc}*v(al_high)
+                                + (time < 50n ? {al_first_fc} : 0) + (time > 150n ? {al_last_fc} : 0)
BAHQ       ah_q         VSS  V = {ah_low_fc}*(1 - v(ah_high)) + {ah_high_fc}*v(ah_high)
+                                + (time < 50n ? {ah_first_fc} : 0) + (time > 130n ? {ah_last_fc} : 0)
BALDRAW    AL           VSS  I = 1e-15*v(al_q)*max(0, v(up_lag) - v(up_mode))/0.5n
BAHDRAW    AH           VSS  I = 1e-15*v(ah_q)*max(0, v(down_lag) - v(down_mode))/0.5n

BALSHORT   AL           VSS  I = v(AL)*{short_us*1u}*v(up_switch)*(1 - v(up_hold))
BAHSHORT   AH           VSS  I = v(AH)*{short_us*1u}*v(down_switch)*(1 - v(down_hold))

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
BYHLEVEL   yh_level     VSS  V = v(VDDH)*(v(al_high) + (1 - 2*v(al_high))
+                                *({yh_dip_high}*v(al_high) + {yh_dip_low}*(1 - v(al_high)))
+                                *bump(v(up_mode), v(up_lag)))
BYH        VSS          YH   I = v(up_mode)*(v(yh_level) - v(YH))/100
CYH        YH           VSS  {yh_load_f*1f}
BYL        YL           VSS  V = v(VDDL)*v(down_mode)*(v(ah_high)
+                                + ({yl_bump_high}*v(ah_high) + {yl_bump_low}*(1 - v(ah_high)))
+                                *bump(v(down_mode), v(down_lag)))
.ends idulc_universal_1
