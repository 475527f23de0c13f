* ----------------------------------------------------------------------------
* levelup_transient_cell.spice  Switch stand-in of the level-up
* ----------------------------------------------------------------------------
* Y goes to VDDH through rise_ohms while A is above half of VDDL, and to VSS
* through fall_ohms below it. The switch's control is A less that half, so
* that it acts as A crosses it at any VDDL. The parameters are written by
* the test.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB

* Switch control
BRISE  rise  VSS  V = v(A,VSS) - v(VDDL,VSS)/2

* Output
SRISE  VDDH  Y    rise  VSS   rise_switch
SFALL  Y     VSS  VSS   rise  fall_switch

.model rise_switch  sw vt=0 vh=0 ron={rise_ohms} roff=1e12
.model fall_switch  sw vt=0 vh=0 ron={fall_ohms} roff=1e12
.ends idulc_levelup_1
