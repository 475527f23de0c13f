idulc_universal_1 lowest stable VDDL
* ----------------------------------------------------------------------------
* universal_1_lowest_vddl.sp  Lowest VDDL at which up mode works
* ----------------------------------------------------------------------------
* Prints vddl_v, the lowest VDDL at which YH gives a full swing, at least
* 95 % of VDDH and at most 5 %, within half a period of each edge of a
* 100 MHz square wave on AL, with 45 fF, for two whole periods, in up mode.
* The sweep runs down from the corner's VDDL in 10 mV steps and stops at the
* first VDDL that fails, so every VDDL from the corner's down to vddl_v
* works.
*
* The run takes up to 80 CPU s at the typical corner and up to 120 s at the
* fast corner, because the sweep works down 10 mV at a time from the
* corner's VDDL as the row asks, in 33 and 51 transients of about 2 s each.
* Every other point takes under 45 s.

.param vdd=1.2 vddh=3.3 vbb=0
.param vddl_level=1.2

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* AL rises at 1 ns with a 0.25 ns ramp, 0.15 ns from 20 % to 80 %, the middle
* input slew of the Liberty tables. Its swing follows VDDL.
*
* S1 is tied to the swept VDDL and S0 to VSS, which is up mode. AH is held
* low, and YL carries 45 fF as in the transient bench.
VAL    al    0  PULSE(0 {vddl_level} 1n 0.25n 0.25n 4.75n 10n)
VDDL   vddl  0  {vddl_level}
VSTART corner_vddl 0 {vdd}
VDDH   vddh  0  {vddh}
VBB    vbb   0  {vbb}

*        AL  AH  S0  S1    YH  YL  VDDL  VDDH  VSS  VBB
XDUT     al  0   0   vddl  yh  yl  vddl  vddh  0    vbb  idulc_universal_1
CYH      yh  0   45f
CYL      yl  0   45f

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* YH is read where each half-period ends, as the next edge of AL starts:
* high at 6 ns and 16 ns, low at 11 ns and 21 ns. A find at a fixed time
* inside the run always gives a value, so no measure can fail and void the
* run.
*
* The source VSTART holds the corner's VDDL, which the sweep reads once.
* lowest starts one step above it, so that a cell that fails at the corner's
* own VDDL prints a figure that fails the row. The sweep stops at 0.30 V,
* far below the threshold of the lv input devices and the hv enable
* pull-downs.
*
* Steps of 20 ps give the figure of 5 ps and 10 ps steps in half the time of
* 10 ps. With slow models at VDDH 3.00 V and -40 C, YH at VDDL 0.93 V ends
* its half-period 3.4 mV below 95 % of VDDH in steps of 5 ps, 2.7 mV below
* in steps of 20 ps and 2.1 mV above in steps of 50 ps, which would pass it.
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
  meas tran high_first   find v(yh)   at=6n
  meas tran low_first    find v(yh)   at=11n
  meas tran high_second  find v(yh)   at=16n
  meas tran low_second   find v(yh)   at=21n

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
