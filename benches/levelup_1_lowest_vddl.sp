idulc_levelup_1 lowest stable VDDL
* ----------------------------------------------------------------------------
* levelup_1_lowest_vddl.sp  Lowest VDDL at which the level-up works
* ----------------------------------------------------------------------------
* Prints vddl_v, the lowest VDDL at which Y gives a full swing, at least
* 95 % of VDDH and at most 5 %, within half a period of each edge of a
* 100 MHz square wave on A, with 45 fF, for two whole periods. The sweep runs
* down from the corner's VDDL in 10 mV steps and stops at the first VDDL
* that fails, so every VDDL from the corner's down to vddl_v works.

.param vdd=1.2 vddh=3.3 vbb=0
.param vddl_level=1.2

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* A rises at 1 ns with a 0.25 ns ramp, 0.15 ns from 20 % to 80 %, the middle
* input slew of the Liberty tables. Its swing follows VDDL.
VA     a     0  PULSE(0 {vddl_level} 1n 0.25n 0.25n 4.75n 10n)
VDDL   vddl  0  {vddl_level}
VSTART corner_vddl 0 {vdd}
VDDH   vddh  0  {vddh}
VBB    vbb   0  {vbb}

XDUT   a  y  vddl  vddh  0  vbb  idulc_levelup_1
CY     y  0  45f

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Y is read where each half-period ends, as the next edge of A starts: high
* at 6 ns and 16 ns, low at 11 ns and 21 ns. A find at a fixed time inside
* the run always gives a value, so no measure can fail and void the run.
*
* The source VSTART holds the corner's VDDL, which the sweep reads once. lowest
* starts one step above it, so that a cell that fails at the corner's own
* VDDL prints a figure that fails the row. The sweep stops at 0.30 V, far
* below the threshold of the hv input NMOS. Steps of 20 ps give the same
* figure as 10 ps at every point, in half the time.
.control
let first   = @vstart[dc]
let lowest  = first + 0.01
let steps   = 0
let working = 1
while working
  let level = first - 0.01*steps
  alterparam vddl_level = $&level
  reset
  tran 20p 22n

  meas tran supply       find v(vddh) at=1n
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
echo vddl_v = $&lowest

* Run time, which CI prints for every run
rusage everything
.endc

.end
