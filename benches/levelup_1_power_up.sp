idulc_levelup_1 power sequencing
* ----------------------------------------------------------------------------
* levelup_1_power_up.sp  Supply ramps and settled states of the level-up
* ----------------------------------------------------------------------------
* One copy of the cell for each case, each on VDDL, VDDH and VBB sources of
* its own. signoff sets vdd (VDDL), vddh and vbb, and supplies the models,
* temperature and cell. Every figure is read in the settled state of the
* architecture, section 1.1.
*
* vddh_ramp_y_pct              Y after VDDH ramps up with VDDL at 0 V, % of VDDH
* vddl_ramp_down_off_rail_pct  Y's distance from the nearer rail after VDDL
*                              ramps down from each input state, % of VDDH
* vddl_ramp_down_y_pct         Y after VDDL ramps down, % of VDDH, which
*                              tells the rail that it holds
* vddl_off_vddh_na             VDDH current in the cases of both figures above
* static_na                    current of all supplies with both supplies up,
*                              in each input state
*
* Each figure is the highest over its cases, and each current the sum of
* the magnitudes of the supply currents that it names.

.param vdd=1.2 vddh=3.3 vbb=0
.param phase=0

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* Each ramp starts at 10 us and lasts 1 us or 1 ms. With phase at 1, every
* source holds its last value from the start, for the operating point.
*
*   uf, us     VDDH ramps up in 1 us and in 1 ms, VDDL and A at 0 V
*   dfh, dsh   VDDL ramps down in 1 us and in 1 ms with A high, A on VDDL
*   dfl, dsl   the same with A low
*   sh, sl     both supplies up, A high and A low

VDDLUF   vddl_uf   0  0
VDDHUF   vddh_uf   0  PWL(0 {phase*vddh} 10u {phase*vddh} 11u {vddh})
VBBUF    vbb_uf    0  {vbb}
XUF      0  y_uf  vddl_uf  vddh_uf  0  vbb_uf  idulc_levelup_1

VDDLUS   vddl_us   0  0
VDDHUS   vddh_us   0  PWL(0 {phase*vddh} 10u {phase*vddh} 1.01m {vddh})
VBBUS    vbb_us    0  {vbb}
XUS      0  y_us  vddl_us  vddh_us  0  vbb_us  idulc_levelup_1

VDDLDFH  vddl_dfh  0  PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDHDFH  vddh_dfh  0  {vddh}
VBBDFH   vbb_dfh   0  {vbb}
XDFH     vddl_dfh  y_dfh  vddl_dfh  vddh_dfh  0  vbb_dfh  idulc_levelup_1

VDDLDSH  vddl_dsh  0  PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDHDSH  vddh_dsh  0  {vddh}
VBBDSH   vbb_dsh   0  {vbb}
XDSH     vddl_dsh  y_dsh  vddl_dsh  vddh_dsh  0  vbb_dsh  idulc_levelup_1

VDDLDFL  vddl_dfl  0  PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDHDFL  vddh_dfl  0  {vddh}
VBBDFL   vbb_dfl   0  {vbb}
XDFL     0  y_dfl  vddl_dfl  vddh_dfl  0  vbb_dfl  idulc_levelup_1

VDDLDSL  vddl_dsl  0  PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDHDSL  vddh_dsl  0  {vddh}
VBBDSL   vbb_dsl   0  {vbb}
XDSL     0  y_dsl  vddl_dsl  vddh_dsl  0  vbb_dsl  idulc_levelup_1

VDDLSH   vddl_sh   0  {vdd}
VDDHSH   vddh_sh   0  {vddh}
VBBSH    vbb_sh    0  {vbb}
XSH      vddl_sh  y_sh  vddl_sh  vddh_sh  0  vbb_sh  idulc_levelup_1

VDDLSL   vddl_sl   0  {vdd}
VDDHSL   vddh_sl   0  {vddh}
VBBSL    vbb_sl    0  {vbb}
XSL      0  y_sl  vddl_sl  vddh_sl  0  vbb_sl  idulc_levelup_1

* ----------------------------------------------------------------------------
* Seeds of the operating point
* ----------------------------------------------------------------------------
* The control section sets each seed to the last value of its node in the
* transient. The internal nodes are those of the cell's schematic.
.param seed_y_uf=0  seed_x_uf=0  seed_xb_uf=0  seed_ab_uf=0 seed_off_uf=0
.param seed_y_us=0  seed_x_us=0  seed_xb_us=0  seed_ab_us=0 seed_off_us=0
.param seed_y_dfh=0 seed_x_dfh=0 seed_xb_dfh=0 seed_ab_dfh=0 seed_off_dfh=0
.param seed_y_dsh=0 seed_x_dsh=0 seed_xb_dsh=0 seed_ab_dsh=0 seed_off_dsh=0
.param seed_y_dfl=0 seed_x_dfl=0 seed_xb_dfl=0 seed_ab_dfl=0 seed_off_dfl=0
.param seed_y_dsl=0 seed_x_dsl=0 seed_xb_dsl=0 seed_ab_dsl=0 seed_off_dsl=0
.param seed_y_sh=0  seed_x_sh=0  seed_xb_sh=0  seed_ab_sh=0 seed_off_sh=0
.param seed_y_sl=0  seed_x_sl=0  seed_xb_sl=0  seed_ab_sl=0 seed_off_sl=0
.nodeset v(y_uf)={seed_y_uf}   v(xuf.x)={seed_x_uf}   v(xuf.xb)={seed_xb_uf}   v(xuf.ab)={seed_ab_uf} v(xuf.off)={seed_off_uf}
.nodeset v(y_us)={seed_y_us}   v(xus.x)={seed_x_us}   v(xus.xb)={seed_xb_us}   v(xus.ab)={seed_ab_us} v(xus.off)={seed_off_us}
.nodeset v(y_dfh)={seed_y_dfh} v(xdfh.x)={seed_x_dfh} v(xdfh.xb)={seed_xb_dfh} v(xdfh.ab)={seed_ab_dfh} v(xdfh.off)={seed_off_dfh}
.nodeset v(y_dsh)={seed_y_dsh} v(xdsh.x)={seed_x_dsh} v(xdsh.xb)={seed_xb_dsh} v(xdsh.ab)={seed_ab_dsh} v(xdsh.off)={seed_off_dsh}
.nodeset v(y_dfl)={seed_y_dfl} v(xdfl.x)={seed_x_dfl} v(xdfl.xb)={seed_xb_dfl} v(xdfl.ab)={seed_ab_dfl} v(xdfl.off)={seed_off_dfl}
.nodeset v(y_dsl)={seed_y_dsl} v(xdsl.x)={seed_x_dsl} v(xdsl.xb)={seed_xb_dsl} v(xdsl.ab)={seed_ab_dsl} v(xdsl.off)={seed_off_dsl}
.nodeset v(y_sh)={seed_y_sh}   v(xsh.x)={seed_x_sh}   v(xsh.xb)={seed_xb_sh}   v(xsh.ab)={seed_ab_sh} v(xsh.off)={seed_off_sh}
.nodeset v(y_sl)={seed_y_sl}   v(xsl.x)={seed_x_sl}   v(xsl.xb)={seed_xb_sl}   v(xsl.ab)={seed_ab_sl} v(xsl.off)={seed_off_sl}

* ----------------------------------------------------------------------------
* Settled states
* ----------------------------------------------------------------------------
* The transient runs for 3 ms and is doubled, three times at most, until no
* node of any copy moves by more than 1 mV over its last 1 ms. A case that
* never settles, or whose operating point puts Y or a seeded node more than
* 1 mV from the transient's last value, prints no figure, so that its rows
* fail.
.control
set cases = ( uf us dfh dsh dfl dsl sh sl )
set seeded  = ( x xb ab off )
set watched = ( x xb ab off bias step1 step2 step3 )
let stop    = 3m
let runs    = 0
let moving  = 1
while moving and runs lt 4
  tran 1u $&stop
  let runs   = runs + 1
  let start  = stop - 1m
  let moving = 0
  foreach case $cases
    meas tran move pp v(y_$case) from=$&start to=$&stop
    if move gt 1m
      let moving = 1
    end
    foreach node $watched
      meas tran move pp v(x{$case}.$node) from=$&start to=$&stop
      if move gt 1m
        let moving = 1
      end
    end
  end
  if moving and runs lt 4
    let stop = 2*stop
  end
end

if moving
  echo power_up: not settled after $&runs transients, the last $&stop s long
else
  set tranplot = $curplot
  foreach case $cases
    meas tran last find v(y_$case) at=$&stop
    alterparam seed_y_$case = $&last
    foreach node $seeded
      meas tran last find v(x{$case}.$node) at=$&stop
      alterparam seed_{$node}_$case = $&last
    end
  end

  alterparam phase = 1
  reset
  op

  let agreed = 1
  foreach case $cases
    let last  = {$tranplot}.v(y_$case)[length({$tranplot}.v(y_$case))-1]
    let found = v(y_$case)
    if abs(found - last) gt 1m
      let agreed = 0
      echo power_up: the operating point of $case puts Y at $&found V, the transient at $&last V
    end
    foreach node $seeded
      let last  = {$tranplot}.v(x{$case}.$node)[length({$tranplot}.v(x{$case}.$node))-1]
      let found = v(x{$case}.$node)
      if abs(found - last) gt 1m
        let agreed = 0
        echo power_up: the operating point of $case puts $node at $&found V, the transient at $&last V
      end
    end
  end

  if agreed
    let supply = v(vddh_sh)

    let highest = 0
    foreach case uf us
      let share = 100*abs(v(y_$case))/supply
      if share gt highest
        let highest = share
      end
    end
    echo vddh_ramp_y_pct = $&highest

    let highest = 0
    foreach case dfh dsh dfl dsl
      let share = 100*abs(v(y_$case))/supply
      let other = 100*abs(supply - v(y_$case))/supply
      if other lt share
        let share = other
      end
      if share gt highest
        let highest = share
      end
    end
    echo vddl_ramp_down_off_rail_pct = $&highest

    let highest = 0
    foreach case dfh dsh dfl dsl
      let share = 100*v(y_$case)/supply
      if share gt highest
        let highest = share
      end
    end
    echo vddl_ramp_down_y_pct = $&highest

    let highest = 0
    foreach case uf us dfh dsh dfl dsl
      let current = 1e9*abs(i(vddh$case))
      if current gt highest
        let highest = current
      end
    end
    echo vddl_off_vddh_na = $&highest

    let highest = 0
    foreach case sh sl
      let current = 1e9*(abs(i(vddl$case)) + abs(i(vddh$case)) + abs(i(vbb$case)))
      if current gt highest
        let highest = current
      end
    end
    echo static_na = $&highest
  end
end

* Run time, which CI prints for every run
rusage everything
.endc

.end
