* no_ends.cdl  The cell subckt has no .ENDS
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
