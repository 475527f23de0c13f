* missing_port.cdl  Port VBB of the cell table is missing
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
.ENDS
