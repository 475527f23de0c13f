* Test case: the ports of idulc_levelup_1 with no devices, for canned ngspice runs.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
.ends idulc_levelup_1
