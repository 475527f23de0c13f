* idulc_levelup_1.cdl  Schematic netlist of idulc_levelup_1
* Case copy of build/cdl/idulc_levelup_1.cdl for the oxide tests.
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
*.PININFO A:I Y:O VDDL:B VDDH:B VSS:B VBB:B
Minput_n AB A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
Minput_p AB A VDDL VDDL sg13_lv_pmos W=2.84u L=0.13u ng=1 m=1
Mpull_down_a X A VSS VSS sg13_hv_nmos W=9.36u L=0.45u ng=3 m=1
Mpull_down_ab XB AB VSS VSS sg13_hv_nmos W=3.76u L=0.45u ng=2 m=1
Mload_x X XB VDDH VDDH sg13_hv_pmos W=0.75u L=0.4u ng=1 m=1
Mload_xb XB X VDDH VDDH sg13_hv_pmos W=0.3u L=0.4u ng=1 m=1
Moutput_n Y X VSS VSS sg13_hv_nmos W=1.63u L=0.45u ng=1 m=1
Moutput_p Y X VDDH VDDH sg13_hv_pmos W=1.24u L=0.4u ng=1 m=1
.ENDS
