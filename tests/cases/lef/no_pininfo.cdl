* Test netlist without pin directions
.SUBCKT test_inverter A Y VDDL VDDH VSS VBB
Mn Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
.ENDS
