idulc_universal_1 mode changes
* ----------------------------------------------------------------------------
* universal_1_mode_change.sp  Input charge and output glitches at mode changes
* ----------------------------------------------------------------------------
* One copy of the cell for each case, each on VDDL, VDDH and VBB sources of
* its own and with AL and AH on sources of their own, with both supplies up.
* The select code steps through every change between block (00 and 11),
* down (01) and up (10) while AL and AH hold their levels. signoff sets vdd
* (VDDL), vddh and vbb, and supplies the models, temperature and cell.
*
* al_switch_off_fc        the largest charge drawn from the AL source in
*                         the window after a change that leaves up mode,
*                         fC
* ah_switch_off_fc        the same of the AH source after a change that
*                         leaves down mode, fC
* al_switch_off_peak_ua   the largest magnitude of the AL source's current
*                         in the same windows, uA
* ah_switch_off_peak_ua   the same of the AH source, uA
* yh_glitch_pct           the largest excursion of YH beyond the band
*                         between its settled levels before and after a
*                         change, % of VDDH
* yl_glitch_pct           the same of YL, % of VDDL
*
* Each figure is the largest over every case and every change that it
* reads. Charge drawn from a source is the charge that flows out of it into
* the cell, so a switch-off that returns charge to its driver reads
* negative. The design review's finding M2 is a hold that closes before its
* switch opens, which shows here as charge drawn through the switch into
* the hold.

.param vdd=1.2 vddh=3.3 vbb=0

* The KLU solver suits the extracted netlist, as in the other decks of the
* cell. The trapezoidal rule rings from step to step on the current of an
* input's source, by up to 0.6 uA at the fast corner, which the peak
* figures and the window check would read. Gear integration damps it and
* moves the charge figures by less than 0.02 fC.
.options klu method=gear

* ----------------------------------------------------------------------------
* Select code
* ----------------------------------------------------------------------------
* The code (S1 S0) makes each of the twelve changes between the four codes
* once, in the order of the table below. Every edge is a straight ramp of
* 0.25 ns from 0 % to 100 %, and a change of both bits ramps both together.
* A change that leaves up mode opens the up switch, which passes AL, and a
* change that leaves down mode opens the down switch, which passes AH.
*
*   Change  Edge    From  To   Opens
*    1        2 ns  00    01
*    2       12 ns  01    10   down switch (AH)
*    3       22 ns  10    11   up switch (AL)
*    4       62 ns  11    00
*    5       72 ns  00    10
*    6       82 ns  10    01   up switch (AL)
*    7      122 ns  01    11   down switch (AH)
*    8      132 ns  11    01
*    9      142 ns  01    00   down switch (AH)
*   10      152 ns  00    11
*   11      162 ns  11    10
*   12      172 ns  10    00   up switch (AL)
*
* Each change is held for 10 ns, except those that leave up mode, which are
* held for 40 ns, and the transient ends 40 ns after the last. A released
* YH moves to the rail of its pull with the time constant of 100 kOhm and
* its load, about 5.5 ns, and only a change that leaves up mode releases YH
* from the other rail. After 40 ns YH lies within 0.1 % of VDDH of its rail.
VS1  s1  0  PWL(0 0 12n 0 12.25n {vdd} 62n {vdd} 62.25n 0 72n 0 72.25n {vdd} 82n {vdd} 82.25n 0
+               122n 0 122.25n {vdd} 132n {vdd} 132.25n 0 152n 0 152.25n {vdd} 172n {vdd} 172.25n 0)
VS0  s0  0  PWL(0 0 2n 0 2.25n {vdd} 12n {vdd} 12.25n 0 22n 0 22.25n {vdd} 62n {vdd} 62.25n 0
+               82n 0 82.25n {vdd} 142n {vdd} 142.25n 0 152n 0 152.25n {vdd} 162n {vdd} 162.25n 0)

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* A case's name is c followed by the levels of AL and AH, and then l where
* YH is pulled to VSS and h where it is pulled to VDDH. The four cases hold
* each pair of the three choices (AL, AH and the pull) at each of its four
* pairs of levels. YH's glitch depends on AL and the pull, YL's on AH, and
* each input's switch-off charge on its own level, so no figure needs a
* case of all three. The pull stays on in up mode, where the cell drives YH
* against it. YH and YL each carry 45 fF.

*            AL         AH         S0  S1  YH       YL       VDDL       VDDH       VSS  VBB

VDDLC00L     vddl_c00l  0  {vdd}
VDDHC00L     vddh_c00l  0  {vddh}
VBBC00L      vbb_c00l   0  {vbb}
VALC00L      al_c00l    0  0
VAHC00L      ah_c00l    0  0
RPULLC00L    yh_c00l    0  100k
CYHC00L      yh_c00l    0  45f
CYLC00L      yl_c00l    0  45f
XC00L        al_c00l    ah_c00l    s0  s1  yh_c00l  yl_c00l  vddl_c00l  vddh_c00l  0    vbb_c00l  idulc_universal_1

VDDLC11L     vddl_c11l  0  {vdd}
VDDHC11L     vddh_c11l  0  {vddh}
VBBC11L      vbb_c11l   0  {vbb}
VALC11L      al_c11l    0  {vdd}
VAHC11L      ah_c11l    0  {vddh}
RPULLC11L    yh_c11l    0  100k
CYHC11L      yh_c11l    0  45f
CYLC11L      yl_c11l    0  45f
XC11L        al_c11l    ah_c11l    s0  s1  yh_c11l  yl_c11l  vddl_c11l  vddh_c11l  0    vbb_c11l  idulc_universal_1

VDDLC01H     vddl_c01h  0  {vdd}
VDDHC01H     vddh_c01h  0  {vddh}
VBBC01H      vbb_c01h   0  {vbb}
VALC01H      al_c01h    0  0
VAHC01H      ah_c01h    0  {vddh}
RPULLC01H    yh_c01h    vddh_c01h  100k
CYHC01H      yh_c01h    0  45f
CYLC01H      yl_c01h    0  45f
XC01H        al_c01h    ah_c01h    s0  s1  yh_c01h  yl_c01h  vddl_c01h  vddh_c01h  0    vbb_c01h  idulc_universal_1

VDDLC10H     vddl_c10h  0  {vdd}
VDDHC10H     vddh_c10h  0  {vddh}
VBBC10H      vbb_c10h   0  {vbb}
VALC10H      al_c10h    0  {vdd}
VAHC10H      ah_c10h    0  0
RPULLC10H    yh_c10h    vddh_c10h  100k
CYHC10H      yh_c10h    0  45f
CYLC10H      yl_c10h    0  45f
XC10H        al_c10h    ah_c10h    s0  s1  yh_c10h  yl_c10h  vddl_c10h  vddh_c10h  0    vbb_c10h  idulc_universal_1

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The window of a switch-off runs for 8 ns from the start of its select
* edge. It holds the select edge, the decoder, the enable level-up on VDDH
* and the hold's discharge of the converter's input. The slowest of these
* events, the AH switch-off with AH high, ends within 5.1 ns at the slow
* corner, and every input current falls below 0.1 uA within 7 ns at every
* corner and worst point. After the window the input carries leakage
* alone. A window whose last 1 ns carries more than 0.1 uA on its input's
* source holds an event that has not ended, and then the deck prints no
* figure and names the case and edge.
*
* A source's current flows into its positive node, so the charge drawn
* from it is the integral of -i. Each integral runs over the whole
* transient of the current times the window's mask, which is exact
* because the current is quiet at both ends of the window.
*
* The settled level of an output before a change is its value at the
* change's edge, where the select source puts a time point, and its level
* after the change is its value at the next edge or at the end. An output
* of any copy that moves by more than 1 mV in the last 1 ns before an edge
* or the end has not settled, and then the deck prints no figure and names
* the output and edge. The log names the case and change that hold each
* figure. The deck saves only the vectors that it reads.

.control
set cases  = ( c00l c11l c01h c10h )
set edges  = ( 2n 12n 22n 62n 72n 82n 122n 132n 142n 152n 162n 172n 212n )
set al_off = ( 22n 82n 172n )
set ah_off = ( 12n 122n 142n )
foreach case $cases
  save i(val$case) i(vah$case) v(yh_$case) v(yl_$case) v(vddl_$case) v(vddh_$case)
end

* Steps of at most 50 ps keep every figure within 0.1 fC, 1.3 uA and 0.3 %
* of a run with 10 ps steps, in a fifth of its time. Steps of at most 20 ps
* stop at 122 ns with a time step too small at the slow corner, so a change
* of the step must be run at every corner and worst point.
tran 50p 212n
let window = 8n
let tail   = 1n
let quiet  = 0.1u
let open   = 0
let last   = length(time) - 1
if time[last] lt 212n - 1p
  let open = 1
  echo mode_change: the transient stops short of 212 ns
end

* Switch-off charge and peak current
let al_charge = -1
let al_peak   = 0
let ah_charge = -1
let ah_peak   = 0
foreach case $cases
  foreach edge $al_off
    let start  = $edge
    let inside = (time ge start) * (time le start + window)
    let ending = (time ge start + window - tail) * (time le start + window)
    let drawn  = integ(-i(val$case) * inside)
    let charge = drawn[last]
    let peak   = vecmax(abs(i(val$case)) * inside)
    let late   = vecmax(abs(i(val$case)) * ending)
    if late gt quiet
      let open = 1
      echo mode_change: al of $case carries $&late A at the end of the window from $edge s
    end
    if charge gt al_charge
      let al_charge = charge
      let al_charge_ns = 1e9*start
      set al_charge_case = $case
    end
    if peak gt al_peak
      let al_peak = peak
      let al_peak_ns = 1e9*start
      set al_peak_case = $case
    end
  end
  foreach edge $ah_off
    let start  = $edge
    let inside = (time ge start) * (time le start + window)
    let ending = (time ge start + window - tail) * (time le start + window)
    let drawn  = integ(-i(vah$case) * inside)
    let charge = drawn[last]
    let peak   = vecmax(abs(i(vah$case)) * inside)
    let late   = vecmax(abs(i(vah$case)) * ending)
    if late gt quiet
      let open = 1
      echo mode_change: ah of $case carries $&late A at the end of the window from $edge s
    end
    if charge gt ah_charge
      let ah_charge = charge
      let ah_charge_ns = 1e9*start
      set ah_charge_case = $case
    end
    if peak gt ah_peak
      let ah_peak = peak
      let ah_peak_ns = 1e9*start
      set ah_peak_case = $case
    end
  end
end

* Glitches
* A change's band runs between its settled levels before and after, and
* its excursion is the farthest that the output goes outside the band
* between the change's edge and the next. Each output is read as a share
* of its own supply.
let glitch_yh = 0
let glitch_yl = 0
let glitch_yh_ns = 0
let glitch_yl_ns = 0
set glitch_yh_case = none
set glitch_yl_case = none
foreach case $cases
  let share_yh = v(yh_$case)/v(vddh_$case)
  let share_yl = v(yl_$case)/v(vddl_$case)
  foreach output yh yl
    let start = 0
    let level = 0
    foreach edge $edges
      let stop    = $edge
      let held    = (time ge stop - tail) * (time le stop)
      let move    = vecmax(v({$output}_$case) - 1k*(1 - held)) - vecmin(v({$output}_$case) + 1k*(1 - held))
      if move gt 1m
        let open = 1
        echo mode_change: {$output}_$case moves by $&move V in the last 1 ns before $edge s
      end
      let at      = (time ge stop - 1p) * (time le stop + 1p)
      let settled = mean(share_$output * at)/mean(at)
      if start gt 0
        let inside = (time ge start) * (time le stop)
        let top    = vecmax(share_$output - 1k*(1 - inside))
        let bottom = vecmin(share_$output + 1k*(1 - inside))
        let above  = top - level
        let below  = settled - bottom
        if settled gt level
          let above = top - settled
          let below = level - bottom
        end
        if above gt glitch_$output
          let glitch_$output = above
          let glitch_{$output}_ns = 1e9*start
          set glitch_{$output}_case = $case
        end
        if below gt glitch_$output
          let glitch_$output = below
          let glitch_{$output}_ns = 1e9*start
          set glitch_{$output}_case = $case
        end
      end
      let start = stop
      let level = settled
    end
  end
end

if open
  echo mode_change: no figures
else
  let al_switch_off_fc      = 1e15*al_charge
  let ah_switch_off_fc      = 1e15*ah_charge
  let al_switch_off_peak_ua = 1e6*al_peak
  let ah_switch_off_peak_ua = 1e6*ah_peak
  let yh_glitch_pct         = 100*glitch_yh
  let yl_glitch_pct         = 100*glitch_yl
  echo al_switch_off_fc = $&al_switch_off_fc
  echo ah_switch_off_fc = $&ah_switch_off_fc
  echo al_switch_off_peak_ua = $&al_switch_off_peak_ua
  echo ah_switch_off_peak_ua = $&ah_switch_off_peak_ua
  echo yh_glitch_pct = $&yh_glitch_pct
  echo yl_glitch_pct = $&yl_glitch_pct
  echo mode_change: al_switch_off_fc from $al_charge_case at the change of $&al_charge_ns ns
  echo mode_change: ah_switch_off_fc from $ah_charge_case at the change of $&ah_charge_ns ns
  echo mode_change: al_switch_off_peak_ua from $al_peak_case at the change of $&al_peak_ns ns
  echo mode_change: ah_switch_off_peak_ua from $ah_peak_case at the change of $&ah_peak_ns ns
  echo mode_change: yh_glitch_pct from $glitch_yh_case at the change of $&glitch_yh_ns ns
  echo mode_change: yl_glitch_pct from $glitch_yl_case at the change of $&glitch_yl_ns ns
end

* Run time, which CI prints for every run
rusage everything
.endc

.end
