* Test netlist with a port that the layout lacks
.SUBCKT test_inverter A B Y VDDL VDDH VSS VBB
*.PININFO A:I B:I Y:O VDDL:B VDDH:B VSS:B VBB:B
.ENDS
