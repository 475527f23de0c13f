* garbled_device.cdl  An M line with three nets
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
Mbroken Y A VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
.ENDS
