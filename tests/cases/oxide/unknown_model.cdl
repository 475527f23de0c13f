* unknown_model.cdl  A device of a model the check does not know
.SUBCKT idulc_levelup_1 A Y VDDL VDDH VSS VBB
Mgood Y A VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
Mstranger Y A VSS VSS nokit_nmos W=1u L=0.13u ng=1 m=1
.ENDS
