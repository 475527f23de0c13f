idulc_leveldown_1 swing, delay and power
* ----------------------------------------------------------------------------
* leveldown_1_transient.sp  Swing, delay and power of the level-down
* ----------------------------------------------------------------------------
* One copy of the cell for each load, each on VDDL, VDDH and VBB sources of
* its own, so that a source's current is that copy's alone. signoff sets vdd
* (VDDL), vddh and vbb, and supplies the models, temperature and cell.
*
* y_low_pct, y_high_pct        Y settled low and high at 1 pF, % of VDDL
* rise_ps, fall_ps             50 % of VDDH on A to 50 % of VDDL on Y, 45 fF
* power_uw                     average power of all supplies, 45 fF, 100 MHz
* internal_uw                  power_uw less the load's C V^2 f
* power_10f_uw, power_90f_uw   average power at 10 fF and 90 fF
*
* The deck runs two transients on the same three copies. The first drives A
* at 100 MHz for the delays and the power. The second drives it at 5 MHz
* with 1 pF in place of 45 fF on X45F for the swing. Settled levels need no
* fine steps, so the second transient takes steps of up to 1 ns and costs
* under a tenth of the first. A single transient of 202 ns in 10 ps steps,
* with a fourth copy for the 1 pF load, takes about four times as long.

.param vdd=1.2 vddh=3.3 vbb=0

* The second transient changes these with alterparam.
.param width=4.75n period=10n load=45f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each edge of A is a straight ramp of 0.25 ns from 0 % to 100 %, which is
* 0.15 ns from 20 % to 80 %, the middle input slew of the Liberty tables.
*
* In the first transient A is a 100 MHz square wave at 50 % duty whose first
* edge starts at 1 ns, so period k runs from 1 ns + k * 10 ns. Periods 0 and
* 1 are the start-up. In the second it is one period of a 5 MHz square
* wave. Each 100 ns half-period lets Y settle through 1 pF, which takes
* under 10 ns to come within 0.1 % of VDDL at the slowest point, the slow
* corner itself.
VA   a   0 PULSE(0 {vddh} 1n 0.25n 0.25n {width} {period})

* ----------------------------------------------------------------------------
* Copies of the cell
* ----------------------------------------------------------------------------
X10F    a  y10  vddl10  vddh10  0  vbb10  idulc_leveldown_1
X45F    a  y45  vddl45  vddh45  0  vbb45  idulc_leveldown_1
X90F    a  y90  vddl90  vddh90  0  vbb90  idulc_leveldown_1

C10F    y10  0  10f
C45F    y45  0  {load}
C90F    y90  0  90f

VDDL10   vddl10  0  {vdd}
VDDH10   vddh10  0  {vddh}
VBB10    vbb10   0  {vbb}
VDDL45   vddl45  0  {vdd}
VDDH45   vddh45  0  {vddh}
VBB45    vbb45   0  {vbb}
VDDL90   vddl90  0  {vdd}
VDDH90   vddh90  0  {vddh}
VBB90    vbb90   0  {vbb}

* ----------------------------------------------------------------------------
* Transients
* ----------------------------------------------------------------------------
* A measure that fails leaves its vector undefined, so the lines that read
* it print errors and no figure, which voids the run.
.control

* Levels of the corner, the load and the rate
let vdd_level  = @vddl45[dc]
let vddh_level = @vddh45[dc]
let vbb_level  = @vbb45[dc]
let load       = @c45f[capacitance]
let wave       = @va[pulse]
let frequency  = 1/wave[6]
let half_l     = vdd_level/2
let half_h     = vddh_level/2

* ----------------------------------------------------------------------------
* 100 MHz, delay and power
* ----------------------------------------------------------------------------
* Steps of at most 10 ps keep the delays within 0.4 ps and the power within
* 0.2 % of a run with 2 ps steps at every point, in about a fifth of its
* time. Successive periods differ in power by less than 0.02 %, so two are
* enough.
tran 10p 42n

* Delay at 45 fF, period 2
meas tran rise_delay  trig v(a) val=$&half_h td=21n rise=1 targ v(y45) val=$&half_l td=21n rise=1
meas tran fall_delay  trig v(a) val=$&half_h td=21n fall=1 targ v(y45) val=$&half_l td=21n fall=1

* Supply currents over periods 2 and 3
meas tran current_vddl10  avg i(vddl10)  from=21n to=41n
meas tran current_vddh10  avg i(vddh10)  from=21n to=41n
meas tran current_vbb10   avg i(vbb10)   from=21n to=41n
meas tran current_vddl45  avg i(vddl45)  from=21n to=41n
meas tran current_vddh45  avg i(vddh45)  from=21n to=41n
meas tran current_vbb45   avg i(vbb45)   from=21n to=41n
meas tran current_vddl90  avg i(vddl90)  from=21n to=41n
meas tran current_vddh90  avg i(vddh90)  from=21n to=41n
meas tran current_vbb90   avg i(vbb90)   from=21n to=41n

let rise_ps = 1e12*rise_delay
let fall_ps = 1e12*fall_delay

* Power
* A source's current flows into its positive node, so its power is -V I.
let power_uw     = -1e6*(vdd_level*current_vddl45 + vddh_level*current_vddh45 + vbb_level*current_vbb45)
let power_10f_uw = -1e6*(vdd_level*current_vddl10 + vddh_level*current_vddh10 + vbb_level*current_vbb10)
let power_90f_uw = -1e6*(vdd_level*current_vddl90 + vddh_level*current_vddh90 + vbb_level*current_vbb90)
let internal_uw  = power_uw - 1e6*load*vdd_level*vdd_level*frequency

* A vector made after a transient belongs to its plot, which the next
* transient replaces, so these figures are printed first.
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo power_uw = $&power_uw
echo power_10f_uw = $&power_10f_uw
echo power_90f_uw = $&power_90f_uw
echo internal_uw = $&internal_uw

* ----------------------------------------------------------------------------
* 5 MHz, swing at 1 pF
* ----------------------------------------------------------------------------
* Steps of up to 1 ns give the levels of a run with 10 ps steps within
* 0.0001 % of VDDL. The transient integrates by Gear's method, because the
* trapezoidal rule at these steps leaves a level a few uV off, which can
* put the low level below 0 V.
alterparam width=99.75n
alterparam period=200n
alterparam load=1p
reset
option method=gear
tran 1n 202n

meas tran y_high  find v(y45) at=101n
meas tran y_low   find v(y45) at=201n

let y_high_pct = 100*y_high/vdd_level
let y_low_pct  = 100*y_low/vdd_level

echo y_high_pct = $&y_high_pct
echo y_low_pct = $&y_low_pct

* Run time, which CI prints for every run
rusage everything
.endc

.end
