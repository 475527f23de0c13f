idulc_leveldown_1 lowest input level
* ----------------------------------------------------------------------------
* leveldown_1_lowest_input.sp  Lowest input level that the level-down converts
* ----------------------------------------------------------------------------
* Prints input_v, the lowest high level of A at which Y gives a full swing,
* at least 95 % of VDDL and at most 5 %, within half a period of each edge
* of a 100 MHz square wave on A, with 45 fF, for two whole periods. A swings
* from 0 V to that level while VDDL and VDDH hold the corner's values. The
* sweep runs down from the corner's VDDH in 10 mV steps and stops at the
* first level that fails, so every level from VDDH down to input_v works.
*
* The run takes 50 to 95 s at one point, because the sweep tries some 190
* levels between VDDH and about 1.5 V. Each level must be tried, since one
* that failed above a working level would otherwise go unseen.

.param vdd=1.2 vddh=3.3 vbb=0
.param input_level=3.3

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* A rises at 1 ns with a 0.25 ns ramp, 0.15 ns from 20 % to 80 %, the middle
* input slew of the Liberty tables. Its swing is the level under test.
VA     a     0  PULSE(0 {input_level} 1n 0.25n 0.25n 4.75n 10n)
VDDL   vddl  0  {vdd}
VDDH   vddh  0  {vddh}
VSTART corner_vddh 0 {vddh}
VBB    vbb   0  {vbb}

XDUT   a  y  vddl  vddh  0  vbb  idulc_leveldown_1
CY     y  0  45f

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Y is read where each half-period ends, as the next edge of A starts: high
* at 6 ns and 16 ns, low at 11 ns and 21 ns. A find at a fixed time inside
* the run always gives a value, so no measure can fail and void the run.
*
* The source VSTART holds the corner's VDDH, which the sweep reads once.
* lowest starts one step above it, so that a cell that fails with A at VDDH
* prints a figure that lies above VDDH. The sweep stops at 0.30 V, below the
* threshold of the hv input NMOS. Steps of 20 ps give the same figure as
* 10 ps at every corner, in half the time.
.control
let first   = @vstart[dc]
let lowest  = first + 0.01
let steps   = 0
let working = 1
while working
  let level = first - 0.01*steps
  alterparam input_level = $&level
  reset
  tran 20p 22n

  meas tran supply       find v(vddl) at=1n
  meas tran high_first   find v(y)    at=6n
  meas tran low_first    find v(y)    at=11n
  meas tran high_second  find v(y)    at=16n
  meas tran low_second   find v(y)    at=21n

  let high = high_first ge 0.95*supply and high_second ge 0.95*supply
  let low  = low_first le 0.05*supply and low_second le 0.05*supply
  if high and low
    let lowest = level
  else
    let working = 0
  end

  let steps = steps + 1
  if first - 0.01*steps lt 0.295
    let working = 0
  end
end
echo input_v = $&lowest

* Run time, which CI prints for every run
rusage everything
.endc

.end
