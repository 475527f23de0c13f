* Ideal switches in place of idulc_levelup_1, for exact power and delay
* Y goes to VDDH through 1 kOhm while A is above 0.6 V, and to VSS through
* 1 kOhm below it. VDDL feeds 12 kOhm, 120 uW at 1.2 V.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
SUP      VDDH  Y    A    VSS  pull_up
SDOWN    Y     VSS  VSS  A    pull_down
RSTATIC  VDDL  VSS  12k
.model pull_up    sw vt=0.6   vh=0  ron=1k  roff=1e12
.model pull_down  sw vt=-0.6  vh=0  ron=1k  roff=1e12
.ends idulc_levelup_1
