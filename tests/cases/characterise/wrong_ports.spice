* Test case: idulc_levelup_1 without its VBB port.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS
.ends idulc_levelup_1
