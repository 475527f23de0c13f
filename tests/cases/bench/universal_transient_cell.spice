* ----------------------------------------------------------------------------
* universal_transient_cell.spice  Switch stand-in of the universal converter
* ----------------------------------------------------------------------------
* Up mode is S1 above and S0 below half of VDDL. There YH goes to VDDH through
* yh_rise_ohms while AL is above half of VDDL, and to VSS through
* yh_fall_ohms below it. YH is released in the other modes. Down mode is S1
* below and S0 above half of VDDL. There YL goes to VDDL through
* yl_rise_ohms while AH is above half of VDDH, and to VSS through
* yl_fall_ohms below it. YL is held at VSS through yl_fall_ohms in the other
* modes.
*
* Each switch acts as its input crosses half of its own supply, because its
* control is the input less that half. Fixed resistors lift each output
* towards its supply and keep it towards VSS, which moves its levels off the
* rails, and a resistor from each supply to VSS draws a known static power.
* The parameters are written by the test.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB

* Switch controls
BYHRISE  yh_rise  VSS  V = (v(S1,VSS) > v(VDDL,VSS)/2 && v(S0,VSS) < v(VDDL,VSS)/2)
+                          ? v(AL,VSS) - v(VDDL,VSS)/2 : -1
BYHFALL  yh_fall  VSS  V = (v(S1,VSS) > v(VDDL,VSS)/2 && v(S0,VSS) < v(VDDL,VSS)/2)
+                          ? v(VDDL,VSS)/2 - v(AL,VSS) : -1
BYLRISE  yl_rise  VSS  V = (v(S1,VSS) < v(VDDL,VSS)/2 && v(S0,VSS) > v(VDDL,VSS)/2)
+                          ? v(AH,VSS) - v(VDDH,VSS)/2 : -1
BYLFALL  yl_fall  VSS  V = (v(S1,VSS) < v(VDDL,VSS)/2 && v(S0,VSS) > v(VDDL,VSS)/2)
+                          ? v(VDDH,VSS)/2 - v(AH,VSS) : 1

* Outputs
SYHRISE  VDDH  YH   yh_rise  VSS  yh_rise_switch
SYHFALL  YH    VSS  yh_fall  VSS  yh_fall_switch
SYLRISE  VDDL  YL   yl_rise  VSS  yl_rise_switch
SYLFALL  YL    VSS  yl_fall  VSS  yl_fall_switch

RYHLIFT  VDDH  YH   {yh_lift_ohms}
RYHKEEP  YH    VSS  {yh_keep_ohms}
RYLLIFT  VDDL  YL   {yl_lift_ohms}
RYLKEEP  YL    VSS  {yl_keep_ohms}

* Static power
RVDDL    VDDL  VSS  {vddl_ohms}
RVDDH    VDDH  VSS  {vddh_ohms}
RVBB     VBB   VSS  {vbb_ohms}

.model yh_rise_switch  sw vt=0 vh=0 ron={yh_rise_ohms} roff=1e12
.model yh_fall_switch  sw vt=0 vh=0 ron={yh_fall_ohms} roff=1e12
.model yl_rise_switch  sw vt=0 vh=0 ron={yl_rise_ohms} roff=1e12
.model yl_fall_switch  sw vt=0 vh=0 ron={yl_fall_ohms} roff=1e12
.ends idulc_universal_1
