* extra_port.cdl  Port Z is not in the cell table
.SUBCKT idulc_levelup_1 A Y Z VDDL VDDH VSS VBB
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
.ENDS
