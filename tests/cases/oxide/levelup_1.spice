* idulc_levelup_1, extracted by Magic, case copy of build/extracted/idulc_levelup_1.spice
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
X0 VSS A ab VSS sg13_lv_nmos ad=0.1755p pd=1.77u as=0.1755p ps=1.77u w=0.3u l=0.13u pre_layout=0
X1 x A VSS VSS sg13_hv_nmos ad=1.326p pd=7.09u as=0.858p ps=3.67u w=3.12u l=0.45u pre_layout=0
X2 Y x VDDH VDDH sg13_hv_pmos ad=0.558p pd=3.38u as=0.558p ps=3.38u w=1.24u l=0.4u pre_layout=0
X3 x A VSS VSS sg13_hv_nmos ad=0.858p pd=3.67u as=1.326p ps=7.09u w=3.12u l=0.45u pre_layout=0
X4 VDDL A ab VDDL sg13_lv_pmos ad=1.6614p pd=6.85u as=1.6614p ps=6.85u w=2.84u l=0.13u pre_layout=0
X5 xb ab VSS VSS sg13_hv_nmos ad=0.517p pd=2.43u as=0.799p ps=4.61u w=1.88u l=0.45u pre_layout=0
X6 Y x VSS VSS sg13_hv_nmos ad=0.69275p pd=4.11u as=0.69275p ps=4.11u w=1.63u l=0.45u pre_layout=0
X7 VSS A x VSS sg13_hv_nmos ad=0.858p pd=3.67u as=0.858p ps=3.67u w=3.12u l=0.45u pre_layout=0
X8 VSS ab xb VSS sg13_hv_nmos ad=0.799p pd=4.61u as=0.517p ps=2.43u w=1.88u l=0.45u pre_layout=0
X9 VDDH xb x VDDH sg13_hv_pmos ad=0.3375p pd=2.4u as=0.3375p ps=2.4u w=0.75u l=0.4u pre_layout=0
X10 xb x VDDH VDDH sg13_hv_pmos ad=0.135p pd=1.5u as=0.135p ps=1.5u w=0.3u l=0.4u pre_layout=0
Cw0 A VBB 4.941e-17
Cw1 A VDDH 1.506e-17
Cw2 A VDDL 1.6463e-16
Cw3 A VSS 1.66638e-15
Cw4 A ab 9.942e-16
Cw5 A x 3.1861e-16
Cw6 A xb 5.54e-18
Cw7 VBB VDDH 2.605e-17
Cw8 VBB VDDL 5.0741e-16
Cw9 VBB VSS 5.48046e-15
Cw10 VBB Y 1.17e-17
Cw11 VBB ab 3.793e-17
Cw12 VBB x 6.321e-17
Cw13 VBB xb 1.668e-17
Cw14 VDDH VDDL 3.24249e-15
Cw15 VDDH VSS 4.09847e-15
Cw16 VDDH Y 1.2814e-16
Cw17 VDDH ab 2.023e-17
Cw18 VDDH x 4.8797e-16
Cw19 VDDH xb 3.7015e-16
Cw20 VDDL VSS 2.35875e-15
Cw21 VDDL Y 8.64e-18
Cw22 VDDL ab 3.4203e-16
Cw23 VDDL x 5.972e-17
Cw24 VDDL xb 2.485e-17
Cw25 VSS Y 4.1935e-16
Cw26 VSS ab 1.39615e-15
Cw27 VSS x 1.59583e-15
Cw28 VSS xb 4.0566e-16
Cw29 Y ab 4.87e-18
Cw30 Y x 1.4599e-16
Cw31 Y xb 3.336e-17
Cw32 ab x 6.7162e-16
Cw33 ab xb 1.1603e-16
Cw34 x xb 3.7281e-16
.ends idulc_levelup_1
