* Test case: the ports of idulc_universal_1 with no devices, for canned ngspice runs.
.subckt idulc_universal_1 AL AH S0 S1 YH YL VDDL VDDH VSS VBB
.ends idulc_universal_1
