* two_paths_high_last.cdl  N reached from VDDL and from VDDH, the higher last
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
Minput Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
Mvictim N VSS VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
Mload N VSS VDDL VDDH sg13_hv_pmos W=1u L=0.4u ng=1 m=1
Mfollower VDDH VDDH N VSS sg13_hv_nmos W=1u L=0.45u ng=1 m=1
.ENDS
