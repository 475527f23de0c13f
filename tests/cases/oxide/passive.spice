* passive.spice  A resistor passes VDDH to N, a capacitor passes nothing to M
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
R1 VDDH n 1k
XR2 n p VSS rppd w=0.5u l=2u
Cw1 VDDH m 1e-15
X1 p VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 m VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 Y A VSS VSS
+ sg13_lv_nmos w=1u l=0.13u
.ends idulc_levelup_1
