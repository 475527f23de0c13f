* Test netlist of the inverter case
.SUBCKT test_inverter A Y VDDL VDDH VSS VBB
*.PININFO A:I Y:O VDDL:B VDDH:B VSS:B VBB:B
Mn Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
Mp Y A VDDL VDDL sg13_lv_pmos W=2u L=0.13u ng=1 m=1
.ENDS
