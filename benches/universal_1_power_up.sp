idulc_universal_1 power sequencing
* ----------------------------------------------------------------------------
* universal_1_power_up.sp  Supply sequencing of the universal converter
* ----------------------------------------------------------------------------
* One copy of the cell, on the supplies and inputs that each case sets in
* turn. signoff sets vdd (VDDL), vddh and vbb, and supplies the models,
* temperature and cell. Every figure is read in the settled state of the
* architecture, section 1.1, except the last, which is read over the whole
* transient.
*
* vddl_off_yh_pulled_low_pct      YH with VDDL at 0 V, pulled to VSS through
*                                 100 kOhm, % of VDDH
* vddl_off_yh_pulled_high_pct     YH with VDDL at 0 V, pulled to VDDH through
*                                 100 kOhm, % of VDDH
* vddh_off_yl_pct                 YL with VDDH at 0 V in block and up modes,
*                                 % of VDDL
* vddh_ramp_down_yl_off_rail_pct  YL's distance from the nearer rail after
*                                 VDDH ramps down in down mode, % of VDDL
* vddl_off_vddh_na                VDDH current in the cases with VDDL at 0 V
* vddh_off_vddl_na                VDDL current in the cases with VDDH at 0 V
* static_na                       current of all supplies with both supplies
*                                 up, in each select code and input state
* lv_gate_overdrive_v             the largest voltage between the gate of an
*                                 sg13_lv device and another terminal of it,
*                                 less VDDL, in any case at any time
*
* vddl_off_yh_pulled_high_pct is the lowest over its cases, and every other
* figure the highest. Each current is the sum of the magnitudes of the
* supply currents that it names. No row reads lv_gate_overdrive_v, which
* tests/built/test_universal_overdrive.py judges. It is read at the time
* points that the step control of each case takes, and an edge shorter
* than a step passes between them: with steps of at most 1 ns, the latch
* edge of hdfd1 at the typical corner puts 4 mV to 8 mV on it for less
* than 1 ns.
*
* Each case runs alone, with its own transients and operating point, and
* the control section keeps its results for the figures. One transient of
* all 32 cases, a copy of the cell each, took 95 to 110 CPU seconds a
* point, because every copy was solved at each of the 3900 to 4700
* iterations that the ramps of all the others cost. The cases one at a
* time take some 25 s, of which the reload of the cell before each
* transient and each operating point takes 11 s.

.param vdd=1.2 vddh=3.3 vbb=0
.param phase=0 run=1

* The KLU solver gives the figures of ngspice's default solver within
* 0.01 %, and the default solver stops the transient of hufh at the fast
* corner with a time step too small. An xmu of 0.3 mixes backward Euler
* into the trapezoidal rule. It damps the ringing from step to step of the
* lv nodes that float near VSS while VDDL is off, which otherwise moves
* them by more than 1 mV in the last millisecond of the first transient in
* 9 to 14 cases, and costs each of them a second transient.
.options klu xmu=0.3

* ----------------------------------------------------------------------------
* Cell
* ----------------------------------------------------------------------------
*      AL  AH  S0  S1  YH  YL  VDDL  VDDH  VSS  VBB
XCELL  al  ah  s0  s1  yh  yl  vddl  vddh  0    vbb  idulc_universal_1
VBB    vbb  0  {vbb}

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* The control section takes the cases in the order of its list cases, and
* the netlist holds the block of the case whose place in that list is run.
* Each ramp starts at 10 us and lasts 1 us or 1 ms. With phase at 1, every
* source holds its last value from the start, for the operating point.
*
* AL, S0 and S1 follow VDDL and AH follows VDDH, with a gain of 1 where the
* case sets the input high and of 0 where it sets it low, so that each
* input falls with its supply. The control section counts the current of
* each follower of gain 1 to its supply, as if the input were tied to it.
* The cell is one instance for every case, because ngspice expands each
* instance in the deck at each reset, also one in a block that is left out,
* at some 60 ms each. The followers stand for the ties because a source of
* 0 V between an input and its supply stalls the transient of some cases
* at time steps of 1e-16 s.
*
* A case's name gives the supply that ramps and the direction (hu, ld, lu,
* hd), the ramp (f for 1 us, s for 1 ms), and the mode before the ramp (b
* for block with S1 S0 = 00, d for down, u for up) with the level of the
* inputs that the case sets. The cases of the rows of YH end with where YH
* is pulled (l to VSS, h to VDDH).
*
*   hufl hufh husl hush          VDDH ramps up with VDDL and every input at
*                                0 V
*   ldfu1l ldsu1l                VDDL ramps down in up mode with AL high
*   ldfu0h ldsu0h                the same with AL low
*   ldfb1 ldsb1                  VDDL ramps down in block mode with AL and
*                                AH high
*   ldfd1 ldsd1                  VDDL ramps down in down mode with AH high
*   lufb1 lusb1 lufu1 lusu1      VDDL ramps up with VDDH at 0 V in block and
*                                up modes with AL high
*   hdfb1 hdsb1 hdfu1 hdsu1      VDDH ramps down in block and up modes with
*                                AL and AH high
*   hdfd1 hdsd1 hdfd0 hdsd0      VDDH ramps down in down mode with AH high
*                                and low
*   s000s to s111s               VDDL ramps up with VDDH up (design review,
*                                R2), with S1 S0 as named, AL and AH both
*                                low or both high, and last the ramp
*
* The ramps down from up mode pull YH away from the level at which AL
* drives it, to VSS with AL high and to VDDH with AL low. Whether the cell
* releases YH then shows in YH, which a pull to the driven rail would hide.
* The ramps down from block and down mode serve the VDDH current alone and
* pull YH to VSS, because VDDH then draws 0.2 % to 0.9 % more than with the
* pull to VDDH at each corner.
*
* Both supplies end up in the cases s, so their settled states are the
* static states of each select code and input level, and no static case of
* its own is needed. Each state is reached once, and each select code meets
* both ramps: the 1 us ramp with the inputs high in block mode 00 and up
* mode and with the inputs low in down mode and block mode 11.
*
* YH is pulled to VSS in every case with VDDH at 0 V and in the cases s of
* the modes that release it. In up mode the cases s pull it to the rail to
* which AL drives it, so that the pull draws no current once VDDL is up,
* and YH is not left without a load while VDDL is still off, which costs
* ngspice twice the iterations. The pull to VDDH hangs on a follower of
* VDDH, so that the VDDH source carries the cell's current alone.

* hufl
.if (run == 1)
VDDL   vddl  0     0
VDDH   vddh  0     PWL(0 {phase*vddh} 10u {phase*vddh} 11u {vddh})
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hufh
.if (run == 2)
VDDL   vddl  0     0
VDDH   vddh  0     PWL(0 {phase*vddh} 10u {phase*vddh} 11u {vddh})
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
EPULL  pull  0     vddh  0  1
RPULL  yh    pull  100k
.endif

* husl
.if (run == 3)
VDDL   vddl  0     0
VDDH   vddh  0     PWL(0 {phase*vddh} 10u {phase*vddh} 1.01m {vddh})
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hush
.if (run == 4)
VDDL   vddl  0     0
VDDH   vddh  0     PWL(0 {phase*vddh} 10u {phase*vddh} 1.01m {vddh})
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
EPULL  pull  0     vddh  0  1
RPULL  yh    pull  100k
.endif

* ldfu1l
.if (run == 5)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* ldfu0h
.if (run == 6)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
EPULL  pull  0     vddh  0  1
RPULL  yh    pull  100k
.endif

* ldsu1l
.if (run == 7)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* ldsu0h
.if (run == 8)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
EPULL  pull  0     vddh  0  1
RPULL  yh    pull  100k
.endif

* ldfb1
.if (run == 9)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* ldfd1
.if (run == 10)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 11u 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* ldsb1
.if (run == 11)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* ldsd1
.if (run == 12)
VDDL   vddl  0     PWL(0 {(1-phase)*vdd} 10u {(1-phase)*vdd} 1.01m 0)
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* lufb1
.if (run == 13)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     0
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* lufu1
.if (run == 14)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     0
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* lusb1
.if (run == 15)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     0
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* lusu1
.if (run == 16)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     0
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* hdfb1
.if (run == 17)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 11u 0)
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hdfu1
.if (run == 18)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 11u 0)
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* hdfd1
.if (run == 19)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 11u 0)
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hdfd0
.if (run == 20)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 11u 0)
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hdsb1
.if (run == 21)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 1.01m 0)
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hdsu1
.if (run == 22)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 1.01m 0)
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* hdsd1
.if (run == 23)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 1.01m 0)
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* hdsd0
.if (run == 24)
VDDL   vddl  0     {vdd}
VDDH   vddh  0     PWL(0 {(1-phase)*vddh} 10u {(1-phase)*vddh} 1.01m 0)
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* s000s
.if (run == 25)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* s001f
.if (run == 26)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* s010f
.if (run == 27)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* s011s
.if (run == 28)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  0
RPULL  yh    0     100k
.endif

* s100s
.if (run == 29)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* s101f
.if (run == 30)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  0
ES1    s1    0     vddl  0  1
EPULL  pull  0     vddh  0  1
RPULL  yh    pull  100k
.endif

* s110f
.if (run == 31)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 11u {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  0
EAH    ah    0     vddh  0  0
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* s111s
.if (run == 32)
VDDL   vddl  0     PWL(0 {phase*vdd} 10u {phase*vdd} 1.01m {vdd})
VDDH   vddh  0     {vddh}
EAL    al    0     vddl  0  1
EAH    ah    0     vddh  0  1
ES0    s0    0     vddl  0  1
ES1    s1    0     vddl  0  1
RPULL  yh    0     100k
.endif

* ----------------------------------------------------------------------------
* Seeds of the operating point
* ----------------------------------------------------------------------------
* The control section sets each seed to the last value of its node in the
* case's transient. Every internal node is seeded, so that the operating
* point starts where the transient ends and converges in a dozen
* iterations. The seeds apply to the operating point alone. The transient
* starts from an operating point without them, because a seed of 0 V would
* only mislead it.
.param seed_s0b=0 seed_s1b=0 seed_up=0 seed_upb=0 seed_down=0 seed_downb=0 seed_up_high=0 seed_up_highb=0
+      seed_down_high=0 seed_down_highb=0 seed_up_a=0 seed_up_ab=0 seed_up_x=0 seed_up_xb=0 seed_drive_p=0
+      seed_drive_n=0 seed_down_a=0 seed_down_ab=0 seed_down_x=0 seed_down_xb=0 seed_yl_stack=0
+      seed_vddl_off=0 seed_vddh_off=0 seed_bias=0 seed_step1=0 seed_step2=0 seed_step3=0
.if (phase == 1)
.nodeset v(xcell.s0b)={seed_s0b} v(xcell.s1b)={seed_s1b} v(xcell.up)={seed_up} v(xcell.upb)={seed_upb}
+        v(xcell.down)={seed_down} v(xcell.downb)={seed_downb} v(xcell.up_high)={seed_up_high}
+        v(xcell.up_highb)={seed_up_highb} v(xcell.down_high)={seed_down_high}
+        v(xcell.down_highb)={seed_down_highb} v(xcell.up_a)={seed_up_a} v(xcell.up_ab)={seed_up_ab}
+        v(xcell.up_x)={seed_up_x} v(xcell.up_xb)={seed_up_xb} v(xcell.drive_p)={seed_drive_p}
+        v(xcell.drive_n)={seed_drive_n} v(xcell.down_a)={seed_down_a} v(xcell.down_ab)={seed_down_ab}
+        v(xcell.down_x)={seed_down_x} v(xcell.down_xb)={seed_down_xb} v(xcell.yl_stack)={seed_yl_stack}
+        v(xcell.vddl_off)={seed_vddl_off} v(xcell.vddh_off)={seed_vddh_off} v(xcell.bias)={seed_bias}
+        v(xcell.step1)={seed_step1} v(xcell.step2)={seed_step2} v(xcell.step3)={seed_step3}
.endif

* ----------------------------------------------------------------------------
* Settled states
* ----------------------------------------------------------------------------
* The transient of each case runs for 4 ms and is doubled, three times at
* most, until no node of the cell moves by more than 1 mV over its last
* 1 ms. A case that never settles, or whose operating point puts YH, YL or a
* latch node more than 1 mV from the transient's last value, leaves every
* figure unprinted, so that the rows fail. A transient that stops short of
* its end counts as not settled. The log names each node that moves more,
* and each that the operating point puts elsewhere.
*
* The latch nodes are one node of each of the cell's four latches, which
* decides its state. YH, YL and every other node follow from them, so the
* other nodes are seeded but not compared. The bias chain of the VDDL sense
* and the inner nodes of the YH driver settle by leakage alone and end up to
* a few millivolts from their operating point at the slow corner while the
* state is the same.
*
* The first transient is 4 ms long, not the 3 ms of the other power
* sequencing decks. Nodes held by leakage alone still move by 0.8 V
* between 1 ms and 2 ms after a slow VDDH ramp with VDDL off, and by up to
* 0.54 mV between 2 ms and 3 ms at the fast corner, half of the 1 mV
* allowed, and the fourth millisecond costs some five steps a case.
*
* A node's movement is the spread of its values in the last 1 ms, taken
* with vector arithmetic in place of a measure for each node, which takes
* far longer. Values before the window are moved 1 kV out of the way. The
* idle source VMARK puts a time point at the start of the window of each
* transient, and the window starts 1 ns early, so that this point lies
* inside it whatever the rounding of the time vector. A node that drifts
* moves most between the window's ends, which are both time points, so
* steps of up to 200 us lose none of its movement, and they save two
* fifths of the transients' iterations against steps of 50 us. The ramps'
* corners are breakpoints, and the step control still resolves each 1 us
* ramp.
VMARK  mark  0  PWL(0 0 3m 0 7m 0 15m 0 31m 0)

.control
set cases   = ( hufl hufh husl hush ldfu1l ldfu0h ldsu1l ldsu0h ldfb1 ldfd1 ldsb1 ldsd1 lufb1 lufu1 lusb1 lusu1 hdfb1 hdfu1 hdfd1 hdfd0 hdsb1 hdsu1 hdsd1 hdsd0 s000s s001f s010f s011s s100s s101f s110f s111s )
set latches = ( up_high down_high up_x down_x )
set watched = ( s0b s1b up upb down downb up_high up_highb down_high down_highb up_a up_ab up_x up_xb drive_p drive_n down_a down_ab down_x down_xb yl_stack vddl_off vddh_off bias step1 step2 step3 )

* Gates of the lv devices
* Each lv device of the schematic gives the pairs of its gate with its
* drain, source and bulk. The ports S0, S1 and AL are tied to VSS or to
* VDDL, so each pair with one of them is taken with both rails. The lists
* below hold every pair once: the nets paired with VSS, those paired with
* VDDL, those paired with YL, and the other pairs, the first net in gates
* and the second in partners. VDDL itself is the pair of S0 high with the
* bulk of an NMOS. larger() gives the larger of two values.
define larger(one, other) (one + other + abs(one - other))/2
set grounded  = ( s0b s1b upb downb up up_a down_x vddh_off )
set supplied  = ( s0b s1b upb downb up up_a down_x down_xb )
set beside_yl = ( downb down_x )
set gates     = ( s0b s0b s1b upb upb downb up up_a down_x down_x downb vddh_off )
set partners  = ( upb s1b downb up up_a down up_a up_ab down_xb yl_stack yl_stack down_xb )

* Results
* Vectors made before the first analysis belong to the constant plot,
* which every later plot sees and whose vectors a later let sets in place,
* so that they carry the loop's state and each case's results from plot to
* plot.
let run      = 0
let settled  = 1
let agreed   = 1
let stress   = 0
let stop     = 0
let runs     = 0
let moving   = 0
let final    = 0
foreach case $cases
  let yh_$case         = 0
  let yl_$case         = 0
  let vddl_$case       = 0
  let vddh_$case       = 0
  let drawn_vddl_$case = 0
  let drawn_vddh_$case = 0
  let drawn_vbb_$case  = 0
end

foreach case $cases
  * Case
  let run = run + 1
  alterparam run = $&run
  alterparam phase = 0
  reset
  save v(yh) v(yl) v(vddl) v(vddh) i(vddl) i(vddh) i(vbb) i(eal) i(eah) i(es0) i(es1)
  foreach node $watched
    save v(xcell.$node)
  end

  * Transients
  let stop   = 4m
  let runs   = 0
  let moving = 1
  while moving and runs lt 4
    tran 50u $&stop 0 200u
    let runs   = runs + 1
    let before = time lt stop - 1m - 1n
    let moving = time[length(time) - 1] lt stop - 1n
    foreach output yh yl
      let move = vecmax(v($output) - 1k*before) - vecmin(v($output) + 1k*before)
      if move gt 1m
        let moving = 1
        echo power_up: $case $output moves by $&move V in the last 1 ms of $&stop s
      end
    end
    foreach node $watched
      let move = vecmax(v(xcell.$node) - 1k*before) - vecmin(v(xcell.$node) + 1k*before)
      if move gt 1m
        let moving = 1
        echo power_up: $case $node moves by $&move V in the last 1 ms of $&stop s
      end
    end
    if moving and runs lt 4
      let stop = 2*stop
    end
  end

  if moving
    let settled = 0
    echo power_up: $case not settled after $&runs transients, the last $&stop s long
  else
    set tranplot = $curplot
    let final = length(time) - 1

    * Seeds
    foreach node $watched
      let last = v(xcell.$node)[final]
      alterparam seed_$node = $&last
    end

    * Gates of the lv devices
    let rail   = v(vddl)
    let stress = larger(stress, vecmax(rail))
    foreach node $grounded
      let stress = larger(stress, vecmax(abs(v(xcell.$node))))
    end
    foreach node $supplied
      let stress = larger(stress, vecmax(abs(rail - v(xcell.$node))))
    end
    foreach node $beside_yl
      let stress = larger(stress, vecmax(abs(v(xcell.$node) - v(yl))))
    end
    let pair = 1
    foreach gate $gates
      let stress = larger(stress, vecmax(abs(v(xcell.$gate) - v(xcell.$partners[$&pair]))))
      let pair   = pair + 1
    end

    * Operating point
    alterparam phase = 1
    reset
    save v(yh) v(yl) v(vddl) v(vddh) i(vddl) i(vddh) i(vbb) i(eal) i(eah) i(es0) i(es1)
    foreach node $watched
      save v(xcell.$node)
    end
    op

    * Agreement
    foreach output yh yl
      let found = v($output)
      let last  = {$tranplot}.v($output)[final]
      if abs(found - last) gt 1m
        let agreed = 0
        echo power_up: the operating point of $case puts $output at $&found V, the transient at $&last V
      end
    end
    foreach node $latches
      let found = v(xcell.$node)
      let last  = {$tranplot}.v(xcell.$node)[final]
      if abs(found - last) gt 1m
        let agreed = 0
        echo power_up: the operating point of $case puts $node at $&found V, the transient at $&last V
      end
    end

    * Results of the case
    let yh_$case         = v(yh)
    let yl_$case         = v(yl)
    let vddl_$case       = v(vddl)
    let vddh_$case       = v(vddh)
    let drawn_vddl_$case = i(vddl) + @eal[gain]*i(eal) + @es0[gain]*i(es0) + @es1[gain]*i(es1)
    let drawn_vddh_$case = i(vddh) + @eah[gain]*i(eah)
    let drawn_vbb_$case  = i(vbb)
  end
end

if settled and agreed
  * Cases of each figure
  set pulled_low  = ( hufl husl ldfu1l ldsu1l ldfb1 ldsb1 ldfd1 ldsd1 )
  set pulled_high = ( hufh hush ldfu0h ldsu0h )
  set zero        = ( lufb1 lusb1 lufu1 lusu1 hdfb1 hdsb1 hdfu1 hdsu1 )
  set held        = ( hdfd1 hdsd1 hdfd0 hdsd0 )
  set static      = ( s000s s001f s010f s011s s100s s101f s110f s111s )

  * YH with VDDL off
  let highest = 0
  foreach case $pulled_low
    let share = 100*abs(yh_$case)/vddh_$case
    if share gt highest
      let highest = share
    end
  end
  echo vddl_off_yh_pulled_low_pct = $&highest

  let lowest = -1
  foreach case $pulled_high
    let share = 100*yh_$case/vddh_$case
    if lowest lt 0 or share lt lowest
      let lowest = share
    end
  end
  echo vddl_off_yh_pulled_high_pct = $&lowest

  * YL with VDDH off
  let highest = 0
  foreach case $zero
    let share = 100*abs(yl_$case)/vddl_$case
    if share gt highest
      let highest = share
    end
  end
  echo vddh_off_yl_pct = $&highest

  let highest = 0
  foreach case $held
    let share = 100*abs(yl_$case)/vddl_$case
    let other = 100*abs(vddl_$case - yl_$case)/vddl_$case
    if other lt share
      let share = other
    end
    if share gt highest
      let highest = share
    end
  end
  echo vddh_ramp_down_yl_off_rail_pct = $&highest

  * Currents
  let highest = 0
  foreach case $pulled_low $pulled_high
    let current = 1e9*abs(drawn_vddh_$case)
    if current gt highest
      let highest = current
    end
  end
  echo vddl_off_vddh_na = $&highest

  let highest = 0
  foreach case $zero $held
    let current = 1e9*abs(drawn_vddl_$case)
    if current gt highest
      let highest = current
    end
  end
  echo vddh_off_vddl_na = $&highest

  let highest = 0
  foreach case $static
    let current = 1e9*(abs(drawn_vddl_$case) + abs(drawn_vddh_$case) + abs(drawn_vbb_$case))
    if current gt highest
      let highest = current
    end
  end
  echo static_na = $&highest

  * Gates of the lv devices, against VDDL of a case whose VDDL is up
  let overdrive = stress - vddl_s000s
  echo lv_gate_overdrive_v = $&overdrive
end

* Run time, which CI prints for every run
rusage everything
.endc

.end
