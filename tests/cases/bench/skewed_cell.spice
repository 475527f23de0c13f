* Ideal switches with unequal edges and a divided high level
* Y rises through 1 kOhm and falls through 2 kOhm, and 99 kOhm to VSS holds
* its high level at 99 % of VDDH.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
SUP      VDDH  Y    A    VSS  pull_up
SDOWN    Y     VSS  VSS  A    pull_down
RDIVIDE  Y     VSS  99k
.model pull_up    sw vt=0.6   vh=0  ron=1k  roff=1e12
.model pull_down  sw vt=-0.6  vh=0  ron=2k  roff=1e12
.ends idulc_levelup_1
