* Test case: the ports of idulc_levelup_1 on a continuation line.
.subckt idulc_levelup_1 A Y VDDL
+ VDDH VSS VBB
.ends idulc_levelup_1
