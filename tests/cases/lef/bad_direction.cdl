* Test netlist with an unknown direction
.SUBCKT test_inverter A Y VDDL VDDH VSS VBB
*.PININFO A:I Y:X VDDL:B VDDH:B VSS:B VBB:B
.ENDS
