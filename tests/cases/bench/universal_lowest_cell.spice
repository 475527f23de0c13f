* ----------------------------------------------------------------------------
* universal_lowest_cell.spice  Stand-in whose YH swing depends on VDDL
* ----------------------------------------------------------------------------
* In up mode, S1 above and S0 below half of VDDL, YH is a share of VDDH that
* follows AL. Above VDDL threshold, or below revival, the shares are
* above_high and above_low, and between them below_high and below_low. From
* 13 ns, inside the second period of the lowest VDDL deck, second_drop is
* taken from the high share and second_lift added to the low share. YH is
* half of VDDH in the other modes, which fails both levels, and YL is 0 V.
* The parameters are written by the test.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
BYH  YH  VSS  V = (v(S1,VSS) > v(VDDL,VSS)/2 && v(S0,VSS) < v(VDDL,VSS)/2)
+  ? v(VDDH,VSS) * (v(AL,VSS) > v(VDDL,VSS)/2
+      ? ((v(VDDL,VSS) > {threshold} || v(VDDL,VSS) < {revival}) ? {above_high} : {below_high})
+        - (time > 13n ? {second_drop} : 0)
+      : ((v(VDDL,VSS) > {threshold} || v(VDDL,VSS) < {revival}) ? {above_low} : {below_low})
+        + (time > 13n ? {second_lift} : 0))
+  : v(VDDH,VSS)/2
BYL  YL  VSS  V = 0
.ends idulc_universal_1
