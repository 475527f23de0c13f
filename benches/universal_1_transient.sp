idulc_universal_1 swing, delay and power
* ----------------------------------------------------------------------------
* universal_1_transient.sp  Swing, delay and power of the universal converter
* ----------------------------------------------------------------------------
* One copy of the cell for each load of the delay and power and for each
* mode, each on VDDL, VDDH and VBB sources of its own, so that a source's
* current is that copy's alone. signoff sets vdd (VDDL), vddh and vbb, and
* supplies the models, temperature and cell.
*
* yh_low_pct, yh_high_pct           YH settled low and high at 1 pF in up
*                                   mode, % of VDDH
* yl_low_pct, yl_high_pct           YL settled low and high at 1 pF in down
*                                   mode, % of VDDL
* yh_rise_ps, yh_fall_ps            50 % of VDDL on AL to 50 % of VDDH on
*                                   YH, 45 fF, up mode
* yl_rise_ps, yl_fall_ps            50 % of VDDH on AH to 50 % of VDDL on
*                                   YL, 45 fF, down mode
* up_power_uw                       average power of all supplies in up
*                                   mode, 45 fF, 100 MHz
* up_power_10f_uw, up_power_90f_uw  the same at 10 fF and 90 fF
* up_internal_uw                    up_power_uw less the load's C V^2 f
* down_power_uw                     average power of all supplies in down
*                                   mode, 45 fF, 100 MHz
*
* The deck runs two transients on the same four copies. The first drives AL
* and AH at 100 MHz for the delays and the power. The second drives them at
* 5 MHz with 1 pF on YH of XUP and on YL of XDOWN for the swing. Settled
* levels need no fine steps, so the second transient takes steps of up to
* 1 ns and costs under a tenth of the first. A single transient of 202 ns
* in 10 ps steps, with two more copies for the 1 pF loads, takes five times
* as long.

.param vdd=1.2 vddh=3.3 vbb=0

* The second transient changes these with alterparam.
.param width=4.75n period=10n yh_load=45f yl_load=45f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each edge of AL and AH is a straight ramp of 0.25 ns from 0 % to 100 %,
* which is 0.15 ns from 20 % to 80 %, the middle input slew of the Liberty
* tables.
*
* In the first transient AL and AH are 100 MHz square waves at 50 % duty
* whose first edge starts at 1 ns, so period k runs from 1 ns + k * 10 ns.
* Periods 0 and 1 are the start-up. In the second they are one period of a
* 5 MHz square wave. Each 100 ns half-period lets YH settle through 1 pF,
* which takes under 65 ns to come within 0.1 % of VDDH at the slowest point,
* the slow corner itself.
VAL   al   0 PULSE(0 {vdd}  1n 0.25n 0.25n {width} {period})
VAH   ah   0 PULSE(0 {vddh} 1n 0.25n 0.25n {width} {period})

* ----------------------------------------------------------------------------
* Copies of the cell
* ----------------------------------------------------------------------------
* Up mode is S1 high and S0 low, with AH held low and 45 fF on YL. Down mode
* is S1 low and S0 high, with AL held low and 45 fF alone on the released
* YH. A high select is tied to the copy's own VDDL.

*          AL   AH   S0          S1          YH         YL         VDDL        VDDH        VSS  VBB
XUP10      al   0    0           vddl_up10   yh_up10    yl_up10    vddl_up10   vddh_up10   0    vbb_up10   idulc_universal_1
XUP        al   0    0           vddl_up     yh_up      yl_up      vddl_up     vddh_up     0    vbb_up     idulc_universal_1
XUP90      al   0    0           vddl_up90   yh_up90    yl_up90    vddl_up90   vddh_up90   0    vbb_up90   idulc_universal_1
XDOWN      0    ah   vddl_down   0           yh_down    yl_down    vddl_down   vddh_down   0    vbb_down   idulc_universal_1

CYHUP10    yh_up10    0  10f
CYHUP      yh_up      0  {yh_load}
CYHUP90    yh_up90    0  90f
CYLUP10    yl_up10    0  45f
CYLUP      yl_up      0  45f
CYLUP90    yl_up90    0  45f
CYHDOWN    yh_down    0  45f
CYLDOWN    yl_down    0  {yl_load}

VDDLUP10   vddl_up10  0  {vdd}
VDDHUP10   vddh_up10  0  {vddh}
VBBUP10    vbb_up10   0  {vbb}
VDDLUP     vddl_up    0  {vdd}
VDDHUP     vddh_up    0  {vddh}
VBBUP      vbb_up     0  {vbb}
VDDLUP90   vddl_up90  0  {vdd}
VDDHUP90   vddh_up90  0  {vddh}
VBBUP90    vbb_up90   0  {vbb}
VDDLDOWN   vddl_down  0  {vdd}
VDDHDOWN   vddh_down  0  {vddh}
VBBDOWN    vbb_down   0  {vbb}

* ----------------------------------------------------------------------------
* Transients
* ----------------------------------------------------------------------------
* A measure that fails leaves its vector undefined, so the lines that read
* it print errors and no figure, which voids the run.
.control

* Levels of the corner, the load and the rate
let vdd_level  = @vddlup[dc]
let vddh_level = @vddhup[dc]
let vbb_level  = @vbbup[dc]
let load       = @cyhup[capacitance]
let wave       = @val[pulse]
let frequency  = 1/wave[6]
let half_l     = vdd_level/2
let half_h     = vddh_level/2

* ----------------------------------------------------------------------------
* 100 MHz, delay and power
* ----------------------------------------------------------------------------
* Steps of at most 10 ps keep the delays within 0.3 ps and the power within
* 0.03 % of a run with 2 ps steps, typical and with slow models at VDDH
* 3.60 V and 125 C, in about a quarter of its time. Successive periods
* differ in power by less than 0.05 %, so two are enough.
tran 10p 42n

* Delay at 45 fF, period 2
meas tran yh_rise_delay  trig v(al) val=$&half_l td=21n rise=1 targ v(yh_up)   val=$&half_h td=21n rise=1
meas tran yh_fall_delay  trig v(al) val=$&half_l td=21n fall=1 targ v(yh_up)   val=$&half_h td=21n fall=1
meas tran yl_rise_delay  trig v(ah) val=$&half_h td=21n rise=1 targ v(yl_down) val=$&half_l td=21n rise=1
meas tran yl_fall_delay  trig v(ah) val=$&half_h td=21n fall=1 targ v(yl_down) val=$&half_l td=21n fall=1

* Supply currents over periods 2 and 3
meas tran current_vddl_up10  avg i(vddlup10)  from=21n to=41n
meas tran current_vddh_up10  avg i(vddhup10)  from=21n to=41n
meas tran current_vbb_up10   avg i(vbbup10)   from=21n to=41n
meas tran current_vddl_up    avg i(vddlup)    from=21n to=41n
meas tran current_vddh_up    avg i(vddhup)    from=21n to=41n
meas tran current_vbb_up     avg i(vbbup)     from=21n to=41n
meas tran current_vddl_up90  avg i(vddlup90)  from=21n to=41n
meas tran current_vddh_up90  avg i(vddhup90)  from=21n to=41n
meas tran current_vbb_up90   avg i(vbbup90)   from=21n to=41n
meas tran current_vddl_down  avg i(vddldown)  from=21n to=41n
meas tran current_vddh_down  avg i(vddhdown)  from=21n to=41n
meas tran current_vbb_down   avg i(vbbdown)   from=21n to=41n

let yh_rise_ps = 1e12*yh_rise_delay
let yh_fall_ps = 1e12*yh_fall_delay
let yl_rise_ps = 1e12*yl_rise_delay
let yl_fall_ps = 1e12*yl_fall_delay

* Power
* A source's current flows into its positive node, so its power is -V I.
let up_power_uw     = -1e6*(vdd_level*current_vddl_up + vddh_level*current_vddh_up + vbb_level*current_vbb_up)
let up_power_10f_uw = -1e6*(vdd_level*current_vddl_up10 + vddh_level*current_vddh_up10 + vbb_level*current_vbb_up10)
let up_power_90f_uw = -1e6*(vdd_level*current_vddl_up90 + vddh_level*current_vddh_up90 + vbb_level*current_vbb_up90)
let up_internal_uw  = up_power_uw - 1e6*load*vddh_level*vddh_level*frequency
let down_power_uw   = -1e6*(vdd_level*current_vddl_down + vddh_level*current_vddh_down + vbb_level*current_vbb_down)

* A vector made after a transient belongs to its plot, which the next
* transient replaces, so these figures are printed first.
echo yh_rise_ps = $&yh_rise_ps
echo yh_fall_ps = $&yh_fall_ps
echo yl_rise_ps = $&yl_rise_ps
echo yl_fall_ps = $&yl_fall_ps
echo up_power_uw = $&up_power_uw
echo up_power_10f_uw = $&up_power_10f_uw
echo up_power_90f_uw = $&up_power_90f_uw
echo up_internal_uw = $&up_internal_uw
echo down_power_uw = $&down_power_uw

* ----------------------------------------------------------------------------
* 5 MHz, swing at 1 pF
* ----------------------------------------------------------------------------
* Steps of up to 1 ns give the levels of a run with 10 ps steps within
* 0.0001 % of the supply. The transient integrates by Gear's method, because
* the trapezoidal rule at these steps leaves a level a few uV off, which put
* the low level of YH below 0 V.
alterparam width=99.75n
alterparam period=200n
alterparam yh_load=1p
alterparam yl_load=1p
reset
option method=gear
tran 1n 202n

meas tran yh_high  find v(yh_up)   at=101n
meas tran yh_low   find v(yh_up)   at=201n
meas tran yl_high  find v(yl_down) at=101n
meas tran yl_low   find v(yl_down) at=201n

let yh_high_pct = 100*yh_high/vddh_level
let yh_low_pct  = 100*yh_low/vddh_level
let yl_high_pct = 100*yl_high/vdd_level
let yl_low_pct  = 100*yl_low/vdd_level

echo yh_high_pct = $&yh_high_pct
echo yh_low_pct = $&yh_low_pct
echo yl_high_pct = $&yl_high_pct
echo yl_low_pct = $&yl_low_pct

* Run time, which CI prints for every run
rusage everything
.endc

.end
