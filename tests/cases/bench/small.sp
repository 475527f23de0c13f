small bench with two copies of the level-up
* A case for the kit adapter: two instance lines, one in upper case.
VA    a     0  PULSE(0 {vdd} 1n 0.25n 0.25n 4.75n 10n)
VDDL  vddl  0  {vdd}
VDDH  vddh  0  {vddh}
X1    a  y1  vddl  vddh  0  0  idulc_levelup_1
X2    a  y2  vddl  vddh  0  0  IDULC_LEVELUP_1
C1    y1  0  45f
C2    y2  0  90f
.tran 10p 20n
.meas tran rise_delay  trig v(a) val={vdd/2} rise=1 targ v(y1) val={vddh/2} rise=1
.meas tran rise_ps     param='1e12*rise_delay'
.end
