..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings of the idulc plan and their cover
   ----------------------------------------------------------------------------

==================
idulc Review Table
==================

1 Scope
-------

The plan of the library, the architecture, has had four reviews. The
first is the design review of the plan, held before any design work, with
eleven serious findings (R1 to R11) and two minor findings (M1 and M2). The
second review of the plan found five further cases, which held for the plan.
The third review of the plan, held after idulc_levelup_1 was drawn, added
twelve serious findings (R12 to R23) and two minor findings (M3 and M4).
The fourth, held after the three central cells were drawn, added R24 to R32
and M5. The tables below give each finding and each case in the project's
words, with its severity, its fix, and the test or sign-off row that covers
it.

The figures that the design review of the plan marks as measured were
measured by the plan's reviewers with the kit's models, not by this project.
Nothing of the second review was simulated. The figures of the third review
were measured by its reviewers on the first drawn idulc_levelup_1.

A cell, check or bench that does not exist yet is named with the issue that
will add it. Section 6 lists those issues in the plan's order. The row
names are those of the specification, and every row named below is written
and stands on the pending list until its bench exists.

2 Design Review of the Plan
---------------------------

The findings of the design review of the plan are given below.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The universal converter had one input for both swings. Liberty
       relates a pin to one supply and sign-off drives it at one level.
       Driven at VDDL, the down path's hv inverter on VDDH does not switch
       and YL stays at 0. Driven at VDDH, the up arc is judged against a
       table made at VDDL.
     - serious
     - The converter has two inputs, AL on VDDL and AH on VDDH, each behind
       its own switch (the library description, section 5.4).
     - signoff's lvs check of idulc_universal_1, whose layout and schematic
       have the two inputs, and the rows ``universal_1_down_yl_low`` and
       ``universal_1_down_yl_high`` of the bench ``universal_1_modes``,
       both judged by ``signoff run signoff/central.toml``, whose logic,
       liberty and arcs checks pass on the cell's Liberty, with AL related
       to VDDL and AH to VDDH.
   * - R2
     - With one input, the oxide bound of the pad-side input reached the
       up path's lv inverter through the up switch, so the oxide rule check
       failed the cell. At power-up with VDDL off, the unpowered select
       logic could open the up switch and put the pad supply on a
       thin-oxide gate.
     - serious
     - With split inputs no path joins AH to an lv device. The up switch is
       lv and passes only AL.
     - The oxide rule check ``make oxide``, which passes on the CDL and the
       extracted netlist of idulc_universal_1, and whose fault ``hv_to_lv``
       shows that it fails an lv device on a VDDH net. The bench
       ``universal_1_power_up`` ramps VDDL after VDDH and reports
       ``lv_gate_overdrive_v``, the largest voltage across any lv device's
       gate less VDDL, which ``tests/built/test_universal_overdrive.py``
       judges against 0.05 V. No bench ramps VDDH with VDDL up. A VDDH
       ramp of 1 us in that order takes the lv load PMOS of the level-down
       in idulc_universal_1 and idulc_leveldown_1 above VDDL by more than
       that margin for a short time, so the check fails in that case.
       idulc_universal_dox_1 comes with the studies.
   * - R3
     - One converter could not serve both directions of a pad. Wired for
       up-conversion, down mode failed. Wired for down-conversion, up mode
       overstressed the lv inverter. A blocked YH held at 0 fought any
       outside driver on the pad.
     - serious
     - YH is three-state and driven only in up mode, so one converter
       serves a bidirectional pad (bits 0 and 1 of the GPIO slice).
     - For the converter, the rows ``universal_1_block_yh_low``,
       ``universal_1_block_yh_high``, ``universal_1_down_yh_low`` and
       ``universal_1_down_yh_high`` of the bench ``universal_1_modes``,
       which pulls YH to each rail, judged by ``signoff run
       signoff/central.toml``. The Liberty gives YH its capacitance with
       its driver off, which ``tests/built/test_release_point.py`` compares
       with AC analyses of the released pin. For the slice, the
       Icarus and ngspice benches that switch up, down and block modes,
       which the GPIO slice issue adds.
   * - R4
     - The off-grid pin fault could not be planted in a stick diagram,
       because the compiler puts every strap on a track. A moved strap stays
       on the grid, the pin-access check catches nothing, and the fault
       entry fails the sign-off run.
     - serious
     - The fault is a patch to the stick compiler's pin output for one
       cell, rebuilt into ``build/``, and the pin-access check reads the LEF
       just built.
     - ``tests/test_stick.py`` shows that the parser rejects a column, a
       Metal1 strap and a Metal2 strap off the grid, which is why the fault
       cannot be planted in a stick file. ``tests/test_pinaccess.py`` shows
       that the pin-access check rejects a Metal2 pin 0.005 um off its
       track. The fault ``pin_off_grid`` of ``signoff/central.toml`` is the
       patch ``tests/faults/pin_off_grid.patch``. It makes the stick
       compiler draw the Metal2 pin Y of idulc_leveldown_1, strap and pin
       shape, 0.10 um right of its track. signoff applies it to a copy of
       the project and runs ``make pinaccess`` there, which rebuilds the
       layout and the LEF and must report the pin off the tracks.
       ``tests/test_faults.py`` runs the same fault on a copy and checks
       that the clean copy passes and that only the pin Y is reported.
   * - R5
     - The level-up and level-down limits lay below the kit cells they were
       meant to match. The kit's sg13g2_LevelUp failed five of its six edge
       limits and its fast power limit, and the level-down slow limit lay
       1 ps under the kit's level-down.
     - serious
     - Each limit is the kit cell's slower edge at the same corner and
       load, rounded up, and the kit's power rounded up. Goals beyond the
       kit are stretch rows.
     - For idulc_levelup_1, the per-corner rows ``levelup_1_rise_typ``,
       ``_slow`` and ``_fast``, the same ``levelup_1_fall`` and
       ``levelup_1_power`` rows, judged by ``signoff run
       signoff/central.toml`` on the bench ``levelup_1_transient``. All
       nine pass (the datasheet of idulc_levelup_1, section 3). The bench
       runner ``idulc/bench.py`` runs the same deck on the kit's
       sg13g2_LevelUp, from its schematic netlist. On that bench the kit's
       cell takes 696 and 764 ps typical, 1546 and 1448 ps slow and 398 and
       505 ps fast, rise and fall, and draws 130.1 uW at fast, so it exceeds
       four of the limits derived from it. The review's kit figures do not
       reproduce on this bench. For idulc_leveldown_1, the rows
       ``leveldown_1_rise_*`` and ``leveldown_1_fall_*`` at the three corners,
       judged on the bench ``leveldown_1_transient``, all pass (the
       datasheet of idulc_leveldown_1, section 3). The runner runs the same
       deck on the kit's sg13g2_LevelDown without its secondary protection,
       the core from which the limits are derived. That core falls in 463 ps
       typical, 678 ps slow and 322 ps fast, so it exceeds the typical and
       fast limits derived from it on this bench, and meets the slow one by
       2 ps.
   * - R6
     - The plan claimed that a cascode level-up lowers the lowest VDDL, but
       the cascode's hv device, gated by VDDL, has the same overdrive limit
       as the plain hv input.
     - serious
     - The claim is removed. Only forward body bias moves the lowest VDDL.
     - The bench ``levelup_1_lowest_vddl`` of the rows
       ``levelup_1_lowest_vddl`` and ``levelup_1_lowest_vddl_worst``, which
       lowers VDDL from its corner value in 10 mV steps. idulc_levelup_1
       works down to 0.87 V typical, 0.89 V slow and 0.82 V fast, and the
       kit's sg13g2_LevelUp down to 0.96, 0.97 and 0.92 V on the same
       bench. A bisection of the same criterion agrees with the sweep within
       one step (``tests/built/test_lowest_vddl_search.py``). The rows
       ``levelup_fbb_1_lowest_vddl`` and ``levelup_fbb_1_lowest_vddl_worst``
       come with the remaining cells issue.
   * - R7
     - The named slow corner is not the worst case of up-conversion. With
       slow models and VDDL at its slow value, the kit's level-up is slower
       at VDDH 3.6 V and 125 C than at the named slow corner, and at VDDL
       1.00 V and -40 C it fails.
     - serious
     - The up-converting cells are also judged with slow models over VDDH
       3.0 V and 3.6 V and over -40 C and 125 C.
     - The rows with ``at`` over VDDH and temperature at the slow corner,
       ``levelup_1_rise_worst``, ``levelup_1_fall_worst``,
       ``levelup_1_swing_low_worst``, ``levelup_1_swing_high_worst`` and
       ``levelup_1_lowest_vddl_worst``, all of which pass. The slowest edge
       of idulc_levelup_1 at these points is its fall at VDDH 3.00 V and
       125 C, the slow fall given under R13, against 1848 ps for the kit's
       cell on the same bench. Its highest lowest VDDL is 0.93 V, at VDDH
       3.60 V and -40 C, where the kit's cell needs 1.02 V. Case 3 of the
       second review extends this fix to the other up-converting cells.
   * - R8
     - The CI budget summed to exactly 60 minutes on 8 cores, judged the
       central cells and the slice twice, made the central run wait for all
       ten cells, and would take about 96 minutes on 2 cores.
     - serious
     - Budgets are given at 2 cores, with a total of 51 minutes. The
       central configuration has its own block of the central cells, and
       nothing is judged twice.
     - ``.ci/run`` and ``make test`` print the time of each stage and the
       total. The central configuration judges the central block
       ``idulc_central`` of ``blocks/central/`` and not the slice. Its
       stage, which places and routes the block in one OpenROAD thread and
       merges its layout, took 10 to 13 s on 8 cores and 8 to 12 s on
       2 cores, against the 3 minutes the architecture budgets for it.
   * - R9
     - The transistor-level slice could not finish. It holds about 1,490
       devices at about 2.9 s per simulated ns, and the kit's antenna diode
       model, with a transit time of 700 ns, stops ngspice on a falling pad
       edge.
     - serious
     - ngspice runs a fixed pattern of at most 150 ns at the typical
       corner. Each signal pad is replaced by its measured capacitance and
       series resistor, named as a stand-in, and the power pads are left
       out. An open row keeps the kit's model as the reason.
     - The ngspice slice bench with its recorded run time, a kept case that
       shows the kit pad's stall, and the open row
       ``plan:slice:pad_model``. The GPIO slice issue adds the bench and
       the case.
   * - R10
     - The Liberty loads stopped at 200 fF, but a pad alone loads its
       driver with 256 fF. OpenSTA extrapolated the pad arcs, and Icarus
       used a load far too light.
     - serious
     - The Liberty tables have six loads up to 1 pF, max_capacitance is the
       top of the table, and idulc_levelup_4 drives the pads.
     - For idulc_levelup_1, the Liberty tables of ``lib/`` with six loads
       from 10 fF to 1 pF and max_capacitance 1 pF, which signoff's liberty
       and arcs checks pass at the three corners, and the swing rows at
       1 pF, ``levelup_1_swing_low`` and ``levelup_1_swing_high`` with their
       ``_worst`` rows, which pass with Y settled within 0.01 % of each rail.
       The Liberty also states the input capacitance of A, 27.0 fF at
       typical (minor finding M4 of the third review). The other cells'
       rows come with their issues.
   * - R11
     - Rows beside the idulc rows broke the grid and the wells. A row next
       to 180 um pads sat off the horizontal grid. The standard-cell n-well,
       which reaches beyond its row, came too near an idulc n-well for
       NW.b1. An nBuLay margin of half NBL.d left less than NBL.d between
       neighbours.
     - serious
     - Rows start on a multiple of the horizontal track pitch, one empty
       standard-cell row separates idulc and standard-cell rows, and the
       nBuLay margin is half NBL.c (the library description, section 3.1).
     - The invariant table holds the three values, and
       ``tests/test_invariants.py`` holds the margins to NW.b1, NBL.c and
       NBL.d and the first row to the horizontal grid. signoff's abutment
       check passes on rows of idulc_levelup_1 and idulc_leveldown_1 in
       ``signoff run signoff/central.toml``. The central block
       ``idulc_central`` puts its idulc row at y 18.90 um, a multiple of
       the track pitch, with one empty standard-cell row between it and
       the three standard-cell rows below, and signoff's routed check finds
       no DRC violation in it. The routed DRC on the slice does not exist
       yet. The GPIO slice issue adds it.
   * - M1
     - The bias tap decoupled VBB to VDDL. With VBB weakly driven, VDDL
       noise coupled onto VBB and could lift the isolated p-well toward its
       source junctions.
     - minor
     - VBB is decoupled to VSS.
     - A bench that steps VDDL with VBB driven through a high impedance
       (``plan:bench:biastap_coupling``). The remaining cells issue adds it
       with idulc_biastap.
   * - M2
     - A hold-low NMOS decoded on VDDL would close about 1.5 ns before an
       hv switch opened at the slow corner and short the converter's input
       to VSS at every switch-off.
     - minor
     - Each hold device is driven from its own switch's control.
     - The bench ``universal_1_mode_change``, which reads the charge and
       the peak current of AL and AH after every change that opens their
       switch, at every corner. ``tests/built/test_switch_off_limit.py``
       holds them to the limits of the library description, section 5.4,
       and ``tests/built/test_switch_off_hand.py`` compares the AH charge
       with a calculation from the kit's model parameters.

3 Second Review of the Plan
---------------------------

The cases of the second review of the plan are given below. Each case is
graded serious, because each lets a cell or the slice fail with a supply
off or at a supply corner without a failing row, or, in case 5, makes a
correct cell fail its row. The fixes are requirements in the library
description, sections 2.3, 5.4 and 5.9. Each row of idulc_universal_1
named below has a twin for idulc_universal_dox_1, with the prefix
``universal_dox_1`` in place of ``universal_1``, and the studies issue adds
that cell.

.. list-table:: Cases of the second review of the plan
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - YH can keep driving the pad when VDDL is lost in up mode. The
       cross-coupled level-up of the YH enable holds its enabled state when
       both its inputs fall to 0, and the planned bench ramps VDDL up from
       0 V only.
     - serious
     - The YH enable is forced to the disabled state whenever VDDL is off,
       whatever its earlier state. A sizing skew that settles the latch only
       when VDDL starts from 0 V is not enough. The bench ramps VDDL down
       from up mode as well as up from 0 V, with YH pulled to each rail in
       turn.
     - The rows ``universal_1_vddl_off_yh_low`` and
       ``universal_1_vddl_off_yh_high`` of the bench
       ``universal_1_power_up``, judged by ``signoff run
       signoff/central.toml``. The bench ramps VDDL down from up mode and up
       from 0 V, at 1 us and 1 ms, with YH pulled to each rail.
   * - 2
     - The slice's ISO is made in a VDDL flip-flop and passed through
       idulc_levelup_1, whose latch state is not defined with VDDL off. Pad
       3 can then go high with VDDH up and VDDL off.
     - serious
     - ISO comes from a VDDH-domain block pin that is valid without VDDL. A
       slice bench with VDDH up and VDDL off checks that pad 3 stays at 0.
     - The row ``slice_vddl_off_pad3``, which the GPIO slice issue covers
       with the slice and its bench, and the clamp's own row
       ``isoclamp_1_vddl_off_iso``, which the remaining cells issue covers.
   * - 3
     - Only idulc_levelup_1 had rows at the worst supply case. The
       lowest-VDDL row of the other up-converting cells used the named
       corners only.
     - serious
     - The swing and lowest-VDDL rows apply to every up-converting cell with
       slow models at VDDH 3.00 V and 3.60 V and at -40 C and 125 C.
     - The rows ending in ``_worst`` for idulc_levelup_1, which pass in
       ``signoff run signoff/central.toml`` (R7), for
       idulc_universal_1 (``universal_1_yh_swing_low_worst``,
       ``universal_1_yh_swing_high_worst`` and
       ``universal_1_lowest_vddl_worst``), which the universal converter
       issue covers, and for idulc_levelup_fbb_1 and idulc_levelup_4, which
       the remaining cells issue covers.
   * - 4
     - YL is not defined in block and up modes when VDDH is off, because
       the complementary input of the level-down comes from an inverter on
       VDDH.
     - serious
     - YL is gated by the core-side down enable in a gate powered from
       VDDL, so that YL is below 5 % of VDDL in block and up modes with
       VDDL up and VDDH off.
     - The row ``universal_1_vddh_off_yl`` of the bench
       ``universal_1_power_up``, judged by ``signoff run
       signoff/central.toml``.
   * - 5
     - The mode row required YL low in down mode, where the select table
       gives YL = AH, and never checked YL in up mode.
     - serious
     - The mode rows are split. In block mode, YH is released and YL is
       low. In down mode, YH is released and YL follows AH. In up mode, YL
       is low with AH at either level.
     - The rows ``universal_1_block_yh_low``, ``universal_1_block_yh_high``,
       ``universal_1_block_yl``, ``universal_1_down_yh_low``,
       ``universal_1_down_yh_high``, ``universal_1_down_yl_low``,
       ``universal_1_down_yl_high`` and ``universal_1_up_yl`` of the bench
       ``universal_1_modes``, judged by ``signoff run
       signoff/central.toml``.

4 Third Review of the Plan
--------------------------

The third review of the plan came after idulc_levelup_1 had been drawn and
had passed the drawn checks. Its reviewers simulated the extracted netlist
of that cell beside the kit's sg13g2_LevelUp on one bench at every corner,
fed the project's own checks with inputs written to break them, placed and
routed two copies of the cell with sg13g2 flip-flops in OpenROAD, and read
the changed plan and the new specification. They ran no Monte Carlo and no
antenna rules, did not follow the states of R12 beyond 1 s of transient,
and did not measure the kit's level-down.

Findings R12 to R23 are graded serious and M3 and M4 minor, as in the
review. The fixes are requirements of the architecture, in the sections
named in each row. The figures of the cover column were measured by this
project on 2026-12-20, with ``signoff run signoff/central.toml`` and the
bench runner on the extracted netlists of the cells as the power-sequencing
issue leaves them. Every power-sequencing figure below is read in the
settled state of R19.

The findings of the third review of the plan are given below.

.. list-table:: Findings of the third review of the plan
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With VDDL at 0 V while VDDH comes up, both pull-downs of the first
       drawn idulc_levelup_1 are off and nothing holds its output node X.
       X floats between the rails and the output inverter conducts. The
       reviewers found Y at 3.15 V and 32.9 uA from VDDH at typical, where
       the kit's cell draws 2.5 pA with Y at 0 V.
     - serious
     - X is held at a rail whenever VDDL is off, so that Y is 0 V after
       VDDH comes up alone and the cell draws only leakage (the
       architecture, sections 1.1, 4.1 and 9). idulc_levelup_1 has a VDDL
       sense for this. A chain of five diode-connected hv PMOS sets the
       node BIAS, and a mirror PMOS gated by BIAS pulls the node OFF up
       with about a nanoampere. An hv NMOS gated by VDDL holds OFF low
       while VDDL is up. With VDDL off, OFF turns on the NMOS force, which
       pulls XB low so that X goes to VDDH and Y to 0 V, and the NMOS
       clear, which pulls AB low (the idulc Library Description, section
       5.2).
     - The rows ``levelup_1_vddl_off_y``, ``levelup_1_vddl_off_hold`` and
       ``levelup_1_vddl_off_current`` on the bench ``levelup_1_power_up``,
       which all pass. Y is at most 2e-6 % of VDDH, and the VDDH current
       with VDDL off is 0.109 nA typical, 0.690 nA slow and 0.190 nA fast.
       The same bench on the layout before the repair did not settle
       within 24 ms at the typical and fast corners. At 24 ms after a 1 us
       ramp of VDDH, Y was 0.29 V with 96.2 uA from VDDH at typical and
       0.05 V with 58.9 uA at fast. After a 1 ms ramp, Y was 3.30 V with
       0.67 uA at typical and 3.26 V with 100.5 uA at fast. The review's
       figures came from another ramp and another reading time, so the
       two sets do not agree in detail, but both show X floating.
   * - R13
     - At 200 fF the first drawn idulc_levelup_1 rose more slowly than the
       kit's sg13g2_LevelUp at the typical and fast corners, because its
       output PMOS was narrow. The reviewers found a rise of 1252 ps
       typical and 854 ps fast against the kit's slower edge of 1044 and
       719 ps, and a 10-90 % rise 3.1 times as long as the fall.
     - serious
     - The output stage holds the kit's edges at 200 fF (the architecture,
       section 4.1). The output PMOS of idulc_levelup_1 grew from 1.24 um
       to 2.40 um and its output NMOS from 1.63 um to 1.80 um. The load on
       X grew from 0.75 um to 0.95 um, because the wider output stage
       loads X more.
     - The rows ``levelup_1_rise_200f_*`` and ``levelup_1_fall_200f_*``,
       which all pass. The cell rises and falls in 809 and 739 ps typical,
       1347 and 1186 ps slow and 554 and 520 ps fast, against limits of
       1050, 2000 and 720 ps. On the same bench the kit's sg13g2_LevelUp
       takes 1016 and 1072 ps typical, 2049 and 1907 ps slow and 619 and
       735 ps fast. It therefore misses three of the six limits derived
       from it, the typical fall, the slow rise and the fast fall, which is
       a finding for the owner of the specification. At 45 fF the repair
       moved the rise and fall of idulc_levelup_1 from 447 and 442 ps to
       348 and 458 ps typical, from 738 and 748 ps to 635 and 781 ps slow,
       and from 310 and 294 ps to 236 and 303 ps fast. Its power rose from
       89.8, 76.3 and 108.0 uW to 102.7, 89.5 and 122.9 uW, against limits
       of 110, 98 and 130 uW. Its lowest VDDL rose from 0.85 V typical,
       0.85 V slow and 0.80 V fast to the figures under R6. Every binding
       row of the cell passes.
   * - R14
     - The pin-access check passed pins that a router cannot reach. It
       passed a Metal2 pin wholly under the cell's own VSS track on
       Metal3, pins under an OBS, and a Metal1 pin whose only via points
       lie under two other pins. It also passed a misspelt PIN line and a
       pin outside its MACRO.
     - serious
     - An access point counts only where the via and its landing touch no
       OBS, no other pin and no supply track. A point that two pins could
       use counts for neither, and any line the reader does not understand
       fails. OpenROAD's access points are compared with the check's (the
       architecture, section 6.1).
     - ``tests/test_pinaccess.py``, with one case for each input of the
       failing case in ``tests/cases/pinaccess/``, each of which is now a
       finding or an error naming its file and line. A missing kit file
       ends the check with status 2. The study ``studies/pin_access/``
       places each cell alone on the invariant tracks in OpenROAD and
       compares its access points with the check's. On the pins A and Y of
       both cells the two find the same three points each. On the test
       cases that OpenROAD could compare, no point that the check counts is
       one that OpenROAD can't use. OpenROAD stops on a pin with no access
       point and on a shape off the manufacturing grid, so six pins of such
       cases were not compared (``studies/pin_access/comparison.txt``).
   * - R15
     - The stick compiler compiled a strip that overlapped another, which
       put six contacts on gate area, a gate mark with no position, which
       leaves a gate floating, and a net that touches nothing. Its errors
       about the whole cell named no line of the stick file.
     - serious
     - The compiler fails overlapping strips, empty marks and unused nets,
       and names the line of each.
     - ``tests/test_stick.py``, with one case for each in
       ``tests/cases/stick/``. Overlapping and touching strips, a mark with
       no position and a net that no device column, tie or pin names now
       fail, each naming its line, and every error found on the whole cell
       names the line of a statement that drew the shape. The width grid is
       read from the kit's rule values. Both cells compile to the same
       layout as before, which an XOR of every layer showed.
   * - R16
     - OpenROAD could not place a block with idulc rows. Its
       ``initialize_floorplan`` added overlapping idulc_site rows, and
       global placement then failed (GPL-0118). Its ``detailed_placement``
       and ``check_placement`` refused an idulc_site row beside CoreSite
       rows (DPL-0051).
     - serious
     - Each block deletes every idulc_site row, fixes the idulc cells at
       their pad positions, and makes its tracks from the invariant table
       (the architecture, section 2).
     - The central block ``idulc_central`` of ``blocks/central/``, which
       ``make test`` places and routes in OpenROAD before signoff runs. Its
       flow deletes every idulc_site row, fixes idulc_levelup_1 and
       idulc_leveldown_1 at two adjacent pad positions, makes all tracks
       from the invariant table, and routes two sg13g2 flip-flops, an
       inverter and a buffer around them. Detailed routing ends its first
       iteration with no violation, and signoff's routed check passes with
       both cells used as drawn, no violation in the kit's DRC and 104
       devices matched in LVS. OpenROAD reaches each idulc pin at the same
       three points as the pin-access check.
   * - R17
     - Both sign-off configurations included one limits file. The central
       run judged the rows of the other seven cells, which it cannot bench,
       so that those rows would stay pending for ever, and the library run
       would judge the central rows a second time.
     - serious
     - The specification is split into ``signoff/central.limits.toml`` and
       ``signoff/idulc.limits.toml`` over one corners file, and it is
       locked (the architecture, section 9).
     - signoff's lock check, which passes in every CI run.
   * - R18
     - The universal converters, the drive-4 cells and the forward-bias
       level-up had no row of delay or power, so a cell slower than the
       kit's in every mode would have met its specification.
     - serious
     - The specification has rows for the delay in up and down modes and
       the power in up mode of the universal converters, for the delay of
       the drive-4 cells at 180 fF, and for the delay of the forward-bias
       level-up with VBB at 0 V (the architecture, section 9).
     - The locked rows, which each cell's issue benches. The rows of
       idulc_universal_1 stand on the pending list until the universal
       converter issue adds the cell. The rows of the drive-4 cells and of
       idulc_levelup_fbb_1 come with the remaining cells issue.
   * - R19
     - A power-sequencing figure read 10 us after a supply ramp shows the
       ramp and not the state. A node held only by leakage moves by less
       than 1 mV/us, so a latch that later settles at a mid level would
       pass.
     - serious
     - Every power-sequencing figure is read in the settled state. The
       transient runs on until no node moves by 1 mV in 1 ms, and a DC
       operating point seeded from its end confirms it (the architecture,
       section 1.1).
     - Each power-sequencing bench runs its transient for 3 ms and doubles
       it, three times at most, until every node of every copy of the
       cell, internal nodes included, has settled by that rule. The DC
       operating point is taken with every node seeded with the
       transient's last value through ``.nodeset`` and every source at its
       last value, and it must put Y within 1 mV of the transient. A case
       that does not settle prints no figure, so its rows fail. The tests
       in ``tests/test_bench.py`` run the decks' measurement code on
       stand-in cells, a node that never settles and garbled outputs. As a
       second calculation, ``tests/built/test_power_up_hand.py`` compares
       the static current with a plain DC operating point.
   * - R20
     - A VDDL-off state set by sizing is a race between the two latch
       nodes. Node capacitance decides it on a fast ramp and drive on a
       slow one, and the output stage of idulc_levelup_4 loads one latch
       node about 17 times as much as the other.
     - serious
     - A sizing race is not enough. Each supply ramp is run in 1 us and in
       1 ms, and a circuit that senses VDDL may force the node within a
       static-current row of 100 nA (the architecture, sections 1.1, 4.1
       and 9).
     - In idulc_levelup_1 the VDDL-off state is set by the force device of
       R12, which conducts only in that state, and not by a race. The
       bench ``levelup_1_power_up`` ramps at both rates, and the row
       ``levelup_1_static_current`` passes with 0.54 nA typical, 2.85 nA
       slow and 1.24 nA fast. In idulc_universal_1 the VDDL-off state is
       forced the same way, by the NMOS that VDDL_OFF turns on, which pull
       both pad-side enables and UP_XB low. Its bench
       ``universal_1_power_up`` ramps at both rates, and the row
       ``universal_1_static_current`` passes with 0.98 nA typical, 5.79 nA
       slow and 2.05 nA fast (``signoff run signoff/central.toml`` at
       a60c4e9). The rows of the other up-converting cells come with their
       issues.
   * - R21
     - When VDDH falls with VDDL up, the VDDL latch of a level-down keeps
       its last value, and in down mode YL of the universal converter
       follows it. No row judged that state.
     - serious
     - The value is held at a rail with leakage only, and the datasheet
       states it (the architecture, sections 4.2, 4.3 and 9).
     - idulc_leveldown_1 holds Y at 0 V whenever VDDH is off, which goes
       beyond the architecture, section 4.2, where Y may keep its last
       value. An hv PMOS gated by VDDH holds X at VDDL, and an inverter of
       VDDH on VDDL, the devices off_p and off_n, makes the node OFF, which
       clears AB and XB. Without the clears, the first run of the bench
       ``leveldown_1_power_up`` did not settle at the fast corner, because
       AB and XB still drifted by about 1 mV per ms after 24 ms. The rows
       ``leveldown_1_vddh_off_y``, ``leveldown_1_vddh_off_hold``,
       ``leveldown_1_vddh_off_current`` and ``leveldown_1_static_current``
       accept either rail and pass. The VDDL current with VDDH off is
       0.32 nA typical, 1.35 nA slow and 0.87 nA fast, and the static
       current is 0.31, 2.22 and 0.85 nA. idulc_universal_1 holds YL at
       0 V whenever VDDH is off in the same way: an hv PMOS gated by VDDH
       holds the level-down's node at VDDL, so that the YL gate gives 0.
       The rows ``universal_1_vddh_off_yl`` and
       ``universal_1_vddh_off_yl_hold`` pass, with YL at most 4.9e-5 % of
       VDDL from its rail at slow, and the VDDL current with VDDH off is
       0.46 nA typical, 3.32 nA slow and 0.92 nA fast (``signoff run
       signoff/central.toml`` at a60c4e9).
   * - R22
     - With VDDH at 0 V and VDDL up, a forward VBB biases the floor of the
       isolated well towards the nBuLay, which is tied to VDDH. That
       junction is larger than the sources' and is not extracted, and the
       study derived the limit of VBB only with VDDH up.
     - serious
     - The body-bias study derives the limit with VDDH at 0 V too, with
       the well diode added, or requires VBB at 0 V while VDDH is off (the
       architecture, section 7.3).
     - The junction-safe body-bias study, which the studies issue runs. It
       stands on the pending list as ``plan:study:body_bias``.
   * - R23
     - The slice's power-sequencing row named no corner, so the
       transistor-level slice would run at all three, about 22 minutes in
       a stage of 10 minutes.
     - serious
     - The slice row runs at the typical corner only, and the cells' rows
       cover the other corners (the architecture, section 8).
     - The slice row, which the GPIO slice issue adds with the slice, and
       the stage times that every CI run prints.
   * - M3
     - With a pad LEF 90 um wide, ``make`` rebuilt nothing and kept the LEF
       of 80 um, because the views did not depend on the kit files.
     - minor
     - The views depend on the kit files that the invariant and rule
       tables read.
     - The layout, LEF and Liberty targets depend on the kit files that
       the tables read. ``tests/test_stick.py`` builds a copy of the tree
       against a copied kit, widens the pad to 90 um, and checks that the
       layout and both LEFs come out 90 um wide.
   * - M4
     - Pin A of idulc_levelup_1 loads its driver more than the pin A of
       the kit's cell, which the review gives as 20 fF.
     - minor
     - The input capacitance is stated in the Liberty and the datasheet,
       and no row limits it.
     - The Liberty of the current build gives pin A of idulc_levelup_1
       25.6 fF slow and 28.9 fF fast besides the typical figure under R10,
       and signoff's liberty check passes on it. Pin A of
       idulc_leveldown_1 loads its driver with 21.8 fF typical, 20.8 fF
       slow and 23.0 fF fast.

5 Fourth Review of the Plan
---------------------------

The fourth review of the plan was held after the three central cells and
the central block had landed, with idulc_universal_1 drawn but not yet
characterised. It ran the extracted idulc_universal_1 on a bench written
apart from the project's, ran CI on a clean clone at eight and at two
cores, gave the own checks a second set of bad inputs that stay with the
review, and read the changed plan. Its findings are given below.

.. list-table:: Findings of the fourth review of the plan
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Entering up mode with AL high and YH pulled to VDDH through
       100 kOhm, YH of idulc_universal_1 dipped to 13.5 % below VDDH for
       0.2 ns, because the three-state driver was enabled while the up
       converter's output still held the released state.
     - serious
     - The driver is switched break-before-make, best by an interlock.
     - The bench ``universal_1_mode_change`` with the rows
       ``universal_1_yh_mode_glitch`` and ``universal_1_yl_mode_glitch``
       at every corner and the worst supply points. The drawn cell misses
       the YH rows, which stand on the pending list until the universal
       repair issue.
   * - R25
     - Leaving up mode with AL high, the hold pulls the converter's input
       low at once, so a fix that only delays the enable moves the dip to
       the exit.
     - serious
     - Break-before-make on both edges, and the bench covers every change
       into and out of each mode.
     - As R24. The worst case of the drawn cell is the change from up mode
       to block mode at VDDH 3.60 V and -40 C.
   * - R26
     - idulc_universal_1 missed its up-mode power at every corner and its
       YH delay at typical and fast.
     - serious
     - The circuit is reworked, and the rows stay.
     - The bench ``universal_1_transient`` with the rows
       ``universal_1_up_power_*`` and ``universal_1_yh_*``, which stand on
       the pending list until the universal repair issue.
   * - R27
     - CI took 1517 s on two cores with three cells, because the benches
       stage ran again what signoff ran.
     - serious
     - Each simulation runs once, the kit's cells run outside CI with a
       one-point re-check, and decks are sized to their rows.
     - The CI budget issue. CI prints the time of each stage and the
       seconds of every ngspice run.
   * - R28
     - Every worst-supply row ran four points, and the fourth is the slow
       corner itself.
     - minor
     - Each worst row is split into one at VDDH 3.60 V and one at VDDH
       3.00 V and -40 C.
     - The locked rows, which the benches and the bench runner read.
   * - R29
     - A datasheet made from signoff's figures could go stale unseen.
     - minor
     - The datasheets are generated after signoff from the same run, and
       CI fails where a committed page differs.
     - The CI budget issue, and ``tests/test_datasheet.py`` with a stale
       figure planted in a copy of a page.
   * - R30
     - With the slice last, the library configuration had no routed block
       until the end.
     - minor
     - The slice's floor plan is routed right after idulc_universal_dox_1.
     - The slice floor-plan issue.
   * - R31
     - The dual-oxide sweep checked delay alone, so a resized up path could
       reopen the enable race.
     - serious
     - The sweep keeps only points that pass the mode-change rows at the
       worst supply points.
     - The dual-oxide issue.
   * - R32
     - The own checks accepted most of a second set of bad inputs.
     - serious
     - Each kind is refused with its rule and line.
     - The own-check second-round issue.
   * - M5
     - The documents disagreed with the tree and cited each other by path.
     - minor
     - One brief Library Description, and citations by title and section.
     - The documents issue.

6 Issues That Add the Missing Tests
-----------------------------------

The first issue built the invariant table and its tests
(``tests/test_invariants.py``), the rule table (``tests/test_rules.py``),
the stick compiler with its off-grid tests (``tests/test_stick.py``), the
CDL and LEF writers, the pin-access check (``tests/test_pinaccess.py``),
idulc_levelup_1 with its layout passing signoff's layout checks, and every
specification row. The characterisation issue of idulc_levelup_1, the
idulc_leveldown_1 issue and the power-sequencing issue added the first three
rows of the table below, and their cover is given in sections 2 to 4.
The issues that add the missing tests are listed below in the plan's order.

.. list-table:: Issues that add the missing tests
   :header-rows: 1
   :widths: 28 42 30

   * - Issue
     - Adds
     - Covers
   * - the characterisation issue of idulc_levelup_1, done
     - Liberty at the three corners, the benches of idulc_levelup_1's rows,
       the lowest-VDDL sweep, the kit anchor bench, the oxide rule check and
       its hv-to-lv fault
     - R5, R6, R7 and R10 for idulc_levelup_1, the oxide rule check of R2,
       and case 3 for idulc_levelup_1
   * - the idulc_leveldown_1 issue, done
     - idulc_leveldown_1 with every view, its benches, the kit anchor of
       the level-down, and the off-grid pin fault
     - R4, and R5 for the level-down
   * - the power-sequencing issue, done
     - the VDDL sense and the wider output stage of idulc_levelup_1, the
       VDDH sense and clears of idulc_leveldown_1, the power-up benches of
       both cells, and the settled reading of their figures
     - R12, R13, R19 and R20 for idulc_levelup_1, and R21 for
       idulc_leveldown_1
   * - the own-check repair issue, done
     - a pin-access check that sees what a router sees, a stick compiler
       that fails overlaps, empty marks and unused nets, and Makefile
       dependencies on the kit files, each with its cases
     - R14, R15 and M3
   * - the universal converter issue, done
     - idulc_universal_1 drawn through the drawn checks, its mode and
       power-up benches, the select-swap fault, and the cell in the central
       block
     - R2, the mode rows of R1 and R3, cases 1, 4 and 5, and R20 and R21
       for idulc_universal_1
   * - the characterisation issue of idulc_universal_1, done
     - Liberty with a three-state YH, Verilog, the transient, lowest-VDDL
       and mode-change benches, and the datasheet
     - R1's logic and arcs checks, the YH capacitance of R3, M2, case 3
       for idulc_universal_1, and R18 for idulc_universal_1
   * - the central block issue, done
     - the central block of the central cells drawn so far, placed and
       routed
     - R16, with the routed check of ``signoff/central.toml``
   * - the GPIO slice issue
     - the four-bit GPIO slice, its Icarus and ngspice benches, its routed
       DRC and its power-up bench
     - R3, R9, the routed part of R11, R23, and case 2
   * - the studies issue
     - the studies of the architecture, section 7, and idulc_universal_dox_1
       from the dual-oxide sweep
     - R22, and the rows of idulc_universal_dox_1 named in sections 2 and
       3
   * - the remaining cells issue
     - the forward-bias level-up, the drive-4 cells, the clamp, the bias tap
       with its M1 bench, and the filler
     - R6 for idulc_levelup_fbb_1, M1, the clamp's row of case 2, case 3
       and R20 for idulc_levelup_fbb_1 and idulc_levelup_4, R18 for
       idulc_levelup_fbb_1 and the drive-4 cells, and R21 for
       idulc_leveldown_4

R8 and R17 need no further issue, because every CI run prints the stage
times and runs the lock check. M4 needs none either, because no row judges
the input capacitance.
