* Test case: a netlist with no subcircuit idulc_levelup_1.
.subckt test_inverter A Y VDDL VDDH VSS VBB
.ends test_inverter
