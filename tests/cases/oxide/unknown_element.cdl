* unknown_element.cdl  A diode line, an element the check does not read
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
D1 VSS Y dantenna
.ENDS
