bench that instantiates no level-up
* Fails the kit adapter: nothing to replace.
VA  a  0  {vdd}
R1  a  0  1k
.op
.end
