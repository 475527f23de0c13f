bench whose instance line carries a parameter
* Fails the kit adapter: the kit's cell takes no parameter m.
VA    a     0  {vdd}
VDDL  vddl  0  {vdd}
VDDH  vddh  0  {vddh}
X1    a  y1  vddl  vddh  0  0  idulc_levelup_1 m=2
C1    y1  0  45f
.op
.end
