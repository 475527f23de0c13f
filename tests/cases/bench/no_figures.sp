bench that prints no figure
* Its measures have no unit in their names.
VA    a  0  PULSE(0 {vdd} 1n 0.25n 0.25n 4.75n 10n)
R1    a  b  1k
C1    b  0  45f
.tran 10p 20n
.meas tran delay  trig v(a) val={vdd/2} rise=1 targ v(b) val={vdd/2} rise=1
* .meas tran delay_ps param='1e12*delay'
.end
