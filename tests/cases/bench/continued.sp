bench whose instance line is continued
* Fails the kit adapter: the cell's name stands on a continuation line.
VA    a     0  {vdd}
VDDL  vddl  0  {vdd}
VDDH  vddh  0  {vddh}
X1    a  y1  vddl  vddh  0  0
+ idulc_levelup_1
C1    y1  0  45f
.op
.end
