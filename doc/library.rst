..
   ----------------------------------------------------------------------------
   library.rst  Datasheet of the idulc interface cell library
   ----------------------------------------------------------------------------

==========================
idulc Library Description
==========================

1 Library
---------

idulc is a library of core-to-pad interface cells for IHP SG13G2. Each cell
sits between the core supply domain and the pad supply domain and is one pad
pitch wide, so that a column of interface cells lines up with the pads of a
GPIO bank. The circuits follow the reference paper, A Dual Oxide CMOS
Universal Voltage Converter for Power Management in Multi-VDD SoCs, sections
4 and 5. The plan of the library is the architecture, and the findings of
its two reviews and the tests that cover them are in the review table.

The library holds the ten cells listed below. The first three are the
central cells and are built first. A cell counts as built when its schematic
and stick diagram exist and its layout, CDL and LEF are generated from them.

.. list-table:: Cells of the library
   :header-rows: 1
   :widths: 22 30 18 18 12

   * - Cell
     - Function
     - Inputs (domain)
     - Outputs (domain)
     - Built
   * - idulc_levelup_1
     - cross-coupled level-up, drive 1
     - A (VDDL)
     - Y (VDDH)
     - yes
   * - idulc_leveldown_1
     - differential-input level-down, drive 1
     - A (VDDH)
     - Y (VDDL)
     - yes
   * - idulc_universal_1
     - universal converter, area-optimal topology
     - AL (VDDL), AH (VDDH), S0 and S1 (VDDL)
     - YH (VDDH, three-state), YL (VDDL)
     - yes
   * - idulc_universal_dox_1
     - universal converter after the dual-oxide sweep
     - as idulc_universal_1
     - as idulc_universal_1
     - no
   * - idulc_levelup_fbb_1
     - level-up with its input NMOS in an isolated p-well on VBB
     - A (VDDL)
     - Y (VDDH)
     - no
   * - idulc_levelup_4
     - cross-coupled level-up, drive 4
     - A (VDDL)
     - Y (VDDH)
     - no
   * - idulc_leveldown_4
     - differential-input level-down, drive 4
     - A (VDDH)
     - Y (VDDL)
     - no
   * - idulc_isoclamp_1
     - output isolation clamp, Y = A and not ISO
     - A and ISO (VDDH)
     - Y (VDDH)
     - no
   * - idulc_biastap
     - VBB entry and decoupling for the row
     - none
     - none
     - no
   * - idulc_fill
     - pitch filler that carries the tracks and wells
     - none
     - none
     - no

Every cell has all four supply pins of section 2, so that every cell carries
every supply track.

2 Supply Domains and Corners
----------------------------

2.1 Supply pins
~~~~~~~~~~~~~~~

The cells have the four supply pins given in the table below.

.. list-table:: Supply pins
   :header-rows: 1
   :widths: 12 32 16 16 16

   * - Pin
     - Domain
     - Typical
     - Slow
     - Fast
   * - VDDL
     - core supply
     - 1.20 V
     - 1.08 V
     - 1.32 V
   * - VDDH
     - pad supply
     - 3.30 V
     - 3.00 V
     - 3.60 V
   * - VSS
     - common ground
     - 0 V
     - 0 V
     - 0 V
   * - VBB
     - body bias of isolated p-wells
     - 0 V
     - 0 V
     - 0 V

VBB stays at 0 V at every corner. Only the benches of the forward-bias
level-up (section 5.6) sweep it, from 0 V up to its junction-safe limit.

2.2 Sign-off corners
~~~~~~~~~~~~~~~~~~~~

The library is signed off at the three corners below. Their names follow
the names of the kit's sg13g2_io Liberty files.

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 34 16 16 34

   * - Corner
     - MOS models
     - Temperature
     - Supplies
   * - typ_1p20V_3p30V_25C
     - mos_tt
     - 25 C
     - typical VDDL and VDDH
   * - slow_1p08V_3p00V_125C
     - mos_ss
     - 125 C
     - slow VDDL and VDDH
   * - fast_1p32V_3p60V_m40C
     - mos_ff
     - -40 C
     - fast VDDL and VDDH

2.3 Worst supply case of the up-converting cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two supplies are independent, so the named corners are not the worst
case of every figure. A ratioed level-up is slowest with slow models, VDDL
low and VDDH high, because its pull-downs have only VDDL of gate drive
against loads on VDDH. The up-converting cells are idulc_levelup_1,
idulc_universal_1 and idulc_universal_dox_1 (through YH),
idulc_levelup_fbb_1 and idulc_levelup_4.

The swing rows and the lowest-VDDL rows apply to every up-converting cell
with slow models and VDDL at its slow value, at VDDH 3.00 V and 3.60 V and
at -40 C and 125 C (the second review of the plan, case 3). idulc_levelup_1
also holds its delay limit at these points (section 8.2).

2.4 Power sequencing
~~~~~~~~~~~~~~~~~~~~

Either supply may be off while the other is up. Every converter then holds
its output at a rail, or releases a three-state output, and draws only
leakage. A level-up holds Y at 0 V while VDDL is off, and a level-down holds
Y at 0 V while VDDH is off. A supply that falls while the other stays up
leaves the output at a rail. Each converter drawn so far then takes it to
0 V, or releases YH of idulc_universal_1, once the sense of the fallen supply
has acted.

Each such state is judged settled. The transient after a supply ramp runs
on until no node moves by more than 1 mV in 1 ms, and a DC operating point
seeded with the transient's last values confirms it, because a node held
only by leakage moves slowly and a reading shortly after the ramp shows the
ramp, not the state. Each ramp is run at 1 us and at 1 ms, because a fast
ramp is decided by node capacitance and a slow one by drive (the third
review, R19 and R20). The benches that do this are described in section
6.3.

The VDDL sense acts slowly with slow models at low temperature, because its
mirror carries well under a nanoampere. There the output of an
up-converting cell stays driven for a long time after VDDL falls, far
longer than the ramp, and the cell draws more than leakage from VDDH
meanwhile. The settled states that follow meet every row.

3 Grid and Invariant Table
--------------------------

3.1 Invariant table
~~~~~~~~~~~~~~~~~~~

Every number that two cells, a cell and a block, or a cell and a check must
agree on is fixed once, in the invariant table ``idulc/invariants.py``.
Every generator and check imports it, and no other file repeats a value.
The table as built is given below.

.. list-table:: Invariant table
   :header-rows: 1
   :widths: 24 30 46

   * - Quantity
     - Value
     - Source
   * - Site ``idulc_site``
     - 80.00 x 11.34 um
     - The width is the pitch, the SIZE of sg13g2_IOPadIn in the kit's
       sg13g2_io LEF, read when the table is loaded. The height is three
       sg13g2_stdcell rows of 3.78 um.
   * - Horizontal tracks (Metal1, Metal3, Metal5)
     - pitch 0.42 um, offset 0.21 um
     - The pitch divides the cell height into 27 tracks.
   * - Vertical tracks (Metal2, Metal4)
     - pitch 0.50 um, offset 0.25 um
     - The pitch divides the cell width into 160 tracks, so every pad
       column has the same track phase.
   * - Supply tracks
     - four Metal3 rails of 0.62 um width
     - Section 3.2 gives their tracks and positions.
   * - n-well margin
     - 0.90 um from every cell edge
     - half of NW.b1
   * - nBuLay margin
     - 1.60 um from every cell edge
     - Half of NBL.c. With the n-well margin of a neighbour it also meets
       NBL.d.
   * - Signal pins
     - Metal1 or Metal2, centred on a track, at least two access points
     - checked by the pin-access check (section 7.1)
   * - Row placement in a block
     - first row under 180 um pads at 180.18 um from the die edge
     - Every idulc row starts on a multiple of the horizontal track pitch
       from the tracks' origin.
   * - Row separation
     - one empty sg13g2_stdcell row
     - The sg13g2_stdcell n-well reaches 0.39 um beyond its row.

The offsets and the track positions were set in the first issue. They change
only with every cell rebuilt in the same commit.

The tests in ``tests/test_invariants.py`` check that the pitch equals the
kit's pad width, that both grids divide the cell, the number of tracks each
way, the position of the first and last track, that each supply rail lies
inside the cell, and that a pitch or height just off its grid and a missing
or garbled pad LEF fail. No test reads the row placement, the row
separation or the nBuLay margin yet, and no generator uses them yet.

3.2 Supply tracks
~~~~~~~~~~~~~~~~~

Each supply has its own Metal3 rail in every cell. A rail runs the full cell
width on the horizontal track given below, and lies wholly inside the cell
height, so that no rail is shared with a neighbour above or below. The
track position is the offset plus the pitch times the track index.

.. list-table:: Supply tracks
   :header-rows: 1
   :widths: 14 16 18 28 24

   * - Net
     - Track index
     - Centre y (um)
     - Rail from y to y (um)
     - LEF USE
   * - VSS
     - 1
     - 0.63
     - 0.32 to 0.94
     - GROUND
   * - VBB
     - 5
     - 2.31
     - 2.00 to 2.62
     - GROUND
   * - VDDL
     - 21
     - 9.03
     - 8.72 to 9.34
     - POWER
   * - VDDH
     - 25
     - 10.71
     - 10.40 to 11.02
     - POWER

3.3 Rows in a block
~~~~~~~~~~~~~~~~~~~

idulc cells abut side by side in rows of the site height, and idulc rows
may abut above and below, because every rail lies inside its cell. A block
places the idulc rows
under the pads on the horizontal grid of section 3.1 and leaves one empty
sg13g2_stdcell row between an idulc row and a row of standard cells, so
that the standard-cell n-well keeps NW.b1 from the idulc n-well.

The vertical grid differs from the 0.48 um vertical grid of sg13g2_stdcell.
The GPIO slice therefore routes its standard-cell rows on the idulc vertical
tracks, and the router reaches the standard-cell pins off-track. This keeps
the same track phase at every pad.

4 Stick Diagrams and the Compiler
---------------------------------

4.1 Stick format
~~~~~~~~~~~~~~~~

Each cell has two sources that are not generated, a schematic (section 5)
and a stick diagram in ``cells/CELL/CELL.stick``. The stick compiler
``idulc/stick.py`` turns the stick diagram into layout on the kit's layers
with klayout.db. A stick file holds one statement a line, and ``#`` starts a
comment. Every x is a vertical track and every y a horizontal track, both in
um. A strip's width is in um on twice the kit's manufacturing grid, so that
a strip centred on its track has both edges on the grid. The statements are
given below.

.. list-table:: Stick statements
   :header-rows: 1
   :widths: 34 66

   * - Statement
     - Meaning
   * - ``cell NAME``
     - The cell's name. It comes first and only once.
   * - ``strip KIND BODY X Y W TOKEN ...``
     - A diffusion strip of width W centred on track Y, with its first
       column at X. KIND is lv_nmos, lv_pmos, hv_nmos or hv_pmos. BODY is
       the n-well net of a PMOS strip and must be VSS for an NMOS strip.
   * - ``tie KIND NET X0 X1 Y``
     - A substrate or well tie with one contact a column. KIND is ptap,
       ntap, hv_ptap or hv_ntap.
   * - ``poly NET Y X0 X1``
     - A poly bar on track Y that joins the gates of NET at columns X0 and
       X1.
   * - ``m1 NET Y X0 X1``
     - A Metal1 strap on a horizontal track.
   * - ``m2 NET X Y0 Y1``
     - A Metal2 strap on a vertical track.
   * - ``via1 NET X Y``
     - A Via1 with its Metal1 and Metal2 landing pads.
   * - ``rail NET X``
     - A Via2 from Metal2 up to the supply rail of NET, which must be one of
       the four supplies.
   * - ``pin NET X Y0 Y1``
     - A Metal2 strap that is the pin of NET.

A strip's tokens alternate between diffusion columns and gate columns, one
vertical track apart, and start and end on diffusion. A diffusion token is
``NET``, ``NET>Y`` (its Metal1 reaches track Y) or ``~`` (no contact), and
the end columns need a contact. A gate token is ``NET`` or ``NET@Y`` (a poly
contact on track Y).

The parser rejects a coordinate off its grid or outside the cell, an
unknown statement or kind, a garbled line, a second or missing cell
statement, and a mark ``@`` or ``>`` with no track after it, which would
leave a gate or a column unconnected. A net that no device column, tie or
pin names, such as a misspelt net on a strap, is an error too. Each message
names the file and line. The tests in
``tests/test_stick.py`` cover these cases, including a column, a Metal1
strap and a Metal2 strap off the grid. Because every strap and pin lies on a
track by construction, a pin cannot be moved off the grid in a stick file.

4.2 What the compiler derives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compiler draws the devices, straps, vias and pins that the statements
name, and derives the layers below from them.

Wells
   Each PMOS strip's active area is grown by the n-well enclosure of its
   oxide, and each n-tap's active area by the n-well enclosure of a tie. The
   well shapes of one net are merged into their bounding box, one NWell box
   a net. Each box must stay the n-well margin inside the cell edge, and
   boxes of different nets must keep the n-well space apart. The compiler
   draws no nBuLay yet.

pSD
   Each PMOS strip's active area is grown by the pSD enclosure of its
   oxide, and each p-tap's active area by the pSD enclosure of a tie. The
   compiler draws no nSD.

Thick oxide
   The bounding box of all hv active areas, strips and ties alike, is grown
   by the thick-oxide enclosure and drawn as ThickGateOx. If that box
   touches any lv active area, the compile fails, so hv and lv devices lie
   in separate regions of a cell.

Rails
   The four Metal3 supply rails of section 3.2 are drawn in every cell, with
   their pin shapes and labels, whether or not a ``rail`` statement reaches
   them. The cell's prBoundary is the site.

Minimum area
   A lone via landing or poly contact is smaller than the kit's minimum
   area (M1.d, M2.d). Each such piece of Metal1 or Metal2 is lengthened to
   the area along its layer's routing direction, on both sides, then on
   one side alone, then the same across the direction. The compiler takes
   the first shape that keeps the kit's space (M1.b, M2.b) from every other
   shape, the net's own pieces included, and fails with the statement's
   line where no shape has room.

Merged implant
   pSD gaps and notches narrower than pSD.b, as between two PMOS strips one
   column apart, are closed, so that the strips share one implant.

The compiler also rejects strips and ties whose active areas overlap or
touch, two nets that touch on one layer, poly that crosses diffusion
outside a gate, a poly contact too near its strip, a strip too narrow for a
contact, and any shape outside the cell. Every shape remembers the line of
the statement that drew it, so each of these messages names the file and
the lines involved. The tests in ``tests/test_stick.py`` plant overlapping
and touching strips, touching nets, stray poly, a poly contact too near its
strip, and the n-well margin, n-well space and thick-oxide faults above.
They also show a lone via grown to the minimum area, a via hemmed in on
every side that fails, and two close PMOS strips that share one implant.
The compiler checks that shapes of different nets do not touch, not that
they keep the kit's spacing, which is left to signoff's drc check.

4.3 Sizes and their kit rules
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every size the compiler draws comes from the kit rule that sets it. The
rule table ``idulc/rules.py`` reads each value by rule name from the rule
values of the kit's KLayout DRC deck, so that no number is typed twice. A
rule that the table lacks, such as M2.c1, is read from the value that the
kit's extra rule deck states in the rule's description. The tests in
``tests/test_rules.py`` compare values with the kit's own and check that an
unknown rule, a garbled name and a garbled rule file fail. The sizes and
their rules are given below.

.. list-table:: Compiler sizes and kit rules
   :header-rows: 1
   :widths: 60 40

   * - Size
     - Kit rule
   * - contact width and contact space
     - Cnt.a, Cnt.b
   * - active enclosure of a contact
     - Cnt.c
   * - poly enclosure of a poly contact
     - Cnt.d
   * - space from a poly contact to active
     - Cnt.e
   * - gate length of lv NMOS, lv PMOS, hv NMOS and hv PMOS
     - Gat.a1, Gat.a2, Gat.a3, Gat.a4
   * - poly endcap beyond active
     - Gat.c
   * - Metal1 endcap over a contact
     - M1.c1
   * - Via1 width
     - V1.a
   * - Metal1 enclosure of Via1, side and end
     - V1.c, V1.c1
   * - Metal2 enclosure of Via1, side and end
     - M2.c, M2.c1
   * - Via2 width
     - V2.a
   * - Metal2 enclosure of Via2, side and end
     - V2.c, V2.c1
   * - Metal2 landing length under a Via2, at least the minimum area
     - M2.d
   * - minimum area of a Metal1 or Metal2 piece, and the space it keeps
     - M1.d, M2.d, M1.b, M2.b
   * - widest pSD gap that is closed
     - pSD.b
   * - n-well enclosure of PMOS active, lv and hv
     - NW.c, NW.c1
   * - n-well enclosure of n-tap active, lv and hv
     - NW.e, NW.e1
   * - n-well space between nets
     - NW.b1
   * - pSD enclosure of lv PMOS active, the larger of two rules
     - pSD.c, pSD.i
   * - pSD enclosure of hv PMOS active, the larger of two rules
     - pSD.c, pSD.i1
   * - pSD enclosure of p-tap active
     - pSD.c1
   * - thick-oxide enclosure of hv active, the larger of two rules
     - TGO.a, TGO.c
   * - manufacturing grid, of widths and of the Metal2 landing under a Via2
     - the rule values' grid

5 Circuits
----------

5.1 Device families
~~~~~~~~~~~~~~~~~~~

The reference paper's dual-oxide step maps onto the kit's two MOS families,
sg13_lv (thin oxide, L 0.13 um) and sg13_hv (thick oxide, L 0.45 um for
NMOS and 0.40 um for PMOS). The schematics are Hdl21 modules in
``cells/CELL/schematic.py`` and are not generated. A device that can see
more than VDDL between any two of its terminals in a settled state, in any
mode, at any corner and with either supply off, or during the supply ramps
that the power-up benches run, is sg13_hv. Every other device is sg13_lv at
its minimum length, except the devices that the dual-oxide sweep moves to
sg13_hv in idulc_universal_dox_1. The oxide rule check of section 7.2
enforces the rule on the static bound of every net.

The rule does not cover a fast VDDH ramp with VDDL already up, an order of
supplies that section 2.4 allows and no bench runs. The lv load PMOS of
the level-down in idulc_leveldown_1 and idulc_universal_1 then sees a little
more than VDDL for a short time (section 6.3). These devices never see the
pad supply, for which the requirements reserve sg13_hv, so they stay
sg13_lv.

Each subsection below follows the architecture, section 4, and states
whether the cell is built.

5.2 idulc_levelup_1
~~~~~~~~~~~~~~~~~~~

idulc_levelup_1 is built. It is the cross-coupled level-up of the reference
paper, section 4.1. An lv inverter on VDDL makes AB, the complement of A.
Two hv NMOS pull-downs, driven by A and AB, flip a cross-coupled pair of hv
PMOS loads on VDDH at nodes X and XB. An hv inverter on VDDH drives Y from
X, so that Y follows A with the VDDH swing. The pull-downs have only VDDL of
gate drive against a thick-oxide threshold near 0.57 V (typical), so they
are wide and the loads are narrow. That overdrive sets the lowest working
VDDL, and only the forward-bias variant (section 5.6) moves it. VBB is
carried as a pin and connects to no device.

A VDDL sense holds every node at a rail while VDDL is off. Without it, both
pull-downs are off when VDDL is at 0 V, X floats, and the output inverter
conducts with Y at a mid level (the third review, R12). The sense has three
parts, all hv on VDDH.

* A chain of five diode-connected PMOS from VDDH to VSS sets the node BIAS.
  Each PMOS sees about a fifth of VDDH, below its threshold, so the chain
  carries well under a nanoampere.
* The PMOS mirror, gated by BIAS, copies that current into the node OFF. The
  NMOS sense, gated by VDDL, holds OFF at VSS while VDDL is up.
* With VDDL at 0 V the sense NMOS is off and the mirror pulls OFF to VDDH.
  OFF turns on the NMOS force, which pulls XB to VSS, so that the load on X
  pulls X to VDDH and Y goes to 0 V, and the NMOS clear, which pulls AB to
  VSS.

The state with VDDL off is therefore set by a device that conducts only in
that state, and not by a race between the latch nodes, which a fast supply
ramp decides by node capacitance and a slow one by drive (R20). The mirror
is a current source, so OFF reaches VDDH and stays there, where a plain
diode chain would let OFF creep towards its final value for longer than a
settled state allows. With VDDL up, the only extra current is the chain's
and the mirror's, which the datasheet gives as the static current. An NMOS
gated by VDDL that fights a weak PMOS, which the architecture offers as an
example, would draw the PMOS's whole current while VDDL is up, and by the
square law a PMOS weak enough for the static row needs a channel hundreds
of micrometres long.

The devices and sizes of the schematic are given below.

.. list-table:: Devices of idulc_levelup_1
   :header-rows: 1
   :widths: 18 16 12 12 42

   * - Instance
     - Type
     - W (um)
     - L (um)
     - Connection
   * - input_n
     - sg13_lv_nmos
     - 0.30
     - 0.13
     - drain AB, gate A, source VSS
   * - input_p
     - sg13_lv_pmos
     - 2.84
     - 0.13
     - drain AB, gate A, source VDDL
   * - pull_down_a
     - sg13_hv_nmos
     - 9.36
     - 0.45
     - drain X, gate A, source VSS, three fingers
   * - pull_down_ab
     - sg13_hv_nmos
     - 3.76
     - 0.45
     - drain XB, gate AB, source VSS, two fingers
   * - load_x
     - sg13_hv_pmos
     - 0.95
     - 0.40
     - drain X, gate XB, source VDDH
   * - load_xb
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - drain XB, gate X, source VDDH
   * - output_n
     - sg13_hv_nmos
     - 1.80
     - 0.45
     - drain Y, gate X, source VSS
   * - output_p
     - sg13_hv_pmos
     - 2.40
     - 0.40
     - drain Y, gate X, source VDDH
   * - bias_top, bias_1 to bias_4
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - the chain from VDDH through BIAS, STEP1, STEP2 and STEP3 to VSS, each
       with its gate on its drain and its body on VDDH
   * - mirror
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - drain OFF, gate BIAS, source VDDH
   * - sense
     - sg13_hv_nmos
     - 0.30
     - 0.45
     - drain OFF, gate VDDL, source VSS
   * - force
     - sg13_hv_nmos
     - 1.00
     - 0.45
     - drain XB, gate OFF, source VSS
   * - clear
     - sg13_hv_nmos
     - 0.30
     - 0.45
     - drain AB, gate OFF, source VSS

Each NMOS body is VSS and each PMOS body is VDDH, except the input
inverter's PMOS, whose body is VDDL. The sizes are skewed so that both
output edges take about as long. The pull-down on A is wider than the one
on AB, and the load on X is wider than the load on XB, because Y falls only
after the load on X has charged X. The input inverter has a strong PMOS, so
that AB rises quickly when A falls. The output inverter holds each edge at
200 fF within the specification's limits, which the first drawn cell's
1.24 um PMOS missed on the rising edge (R13). The wider output stage loads
X more, and the load on X grew from 0.75 um to 0.95 um to keep the falling
edge at 45 fF near its earlier figure.

The NMOS row is centred on y 3.15 um and the PMOS row lies near y 8.19 um.
The sense sits between the latch and the output inverter, the chain and the
mirror in one PMOS strip and force, sense and clear in two NMOS strips, so
that XB, AB and OFF reach it on short straps. The pins A and Y are Metal2
straps on the vertical tracks at x 2.75 um and x 22.25 um.

The layout passes signoff's drc, abutment, lvs, pex, lef and original checks
in ``signoff run signoff/central.toml``, and its Liberty and Verilog pass the
logic, liberty and arcs checks at the three corners. Its datasheet is
``doc/datasheets/idulc_levelup_1.rst``, which gives the figures of the
benches, the power-sequencing states among them.

5.3 idulc_leveldown_1
~~~~~~~~~~~~~~~~~~~~~

idulc_leveldown_1 is built. It is the differential-input converter of the
reference paper, section 4.1. An hv inverter on VDDH makes AB, the
complement of A. Two hv NMOS pull-downs, driven by A and AB, flip a
cross-coupled pair of lv PMOS loads on VDDL at nodes X and XB, and an lv
inverter on VDDL drives Y from X, so that Y follows A with the VDDL swing.
The pull-downs see VDDH on their gates, so they are hv. Every node of the
latch and the output stays within VDDL, so the loads and the output
inverter are lv. VBB is carried as a pin and connects to no device.

A ninth device, the sense PMOS, holds X at VDDL whenever VDDH is off. It is
an hv PMOS from VDDL to X whose gate is VDDH. With VDDH up its gate lies
2.1 V above its source at typical and it is off. With VDDH at 0 V it is on,
X sits at VDDL and Y at 0 V, whatever the latch held, and nothing else
conducts. The core therefore reads 0 from an unpowered pad ring, and the
latch state is not left to a race between X and XB, which a fast supply
ramp decides by node capacitance and a slow one by drive. When VDDH falls
with VDDL up, the sense PMOS turns on as VDDH passes below VDDL less its
threshold, and Y goes to 0 V from either state. The device is hv, because
its gate sees VDDH, and its body is VDDL. This goes beyond the
architecture, section 4.2, which lets Y keep its last value when VDDH
falls. The power-sequencing rows accept either value at a rail, and a
defined 0 lets the core treat every pad input alike while the pad ring is
off.

The sense PMOS alone leaves AB and XB floating while VDDH is off. AB then
lies between two rails at 0 V and XB between two devices that are off, and
at -40 C both drift by leakage for longer than a settled state allows, as
the first power-sequencing bench of the cell showed. An inverter of VDDH on
VDDL, the hv devices off_p and off_n, therefore makes OFF, which is VDDL
while VDDH is off and 0 V while it is up. OFF turns on clear_ab, which
pulls AB to VSS, and clear_xb, which pulls XB to VSS. The inverter needs no
ratio, because its PMOS is off whenever VDDH exceeds VDDL by more than a
threshold, so it draws only leakage in both states.

The devices and sizes of the schematic are given below.

.. list-table:: Devices of idulc_leveldown_1
   :header-rows: 1
   :widths: 18 16 12 12 42

   * - Instance
     - Type
     - W (um)
     - L (um)
     - Connection
   * - input_n
     - sg13_hv_nmos
     - 0.30
     - 0.45
     - drain AB, gate A, source VSS
   * - input_p
     - sg13_hv_pmos
     - 4.80
     - 0.40
     - drain AB, gate A, source VDDH, two fingers
   * - pull_down_a
     - sg13_hv_nmos
     - 5.88
     - 0.45
     - drain X, gate A, source VSS, two fingers
   * - pull_down_ab
     - sg13_hv_nmos
     - 1.41
     - 0.45
     - drain XB, gate AB, source VSS
   * - load_x
     - sg13_lv_pmos
     - 2.80
     - 0.13
     - drain X, gate XB, source VDDL
   * - load_xb
     - sg13_lv_pmos
     - 0.30
     - 0.13
     - drain XB, gate X, source VDDL
   * - sense
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - drain X, gate VDDH, source VDDL
   * - off_p
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - drain OFF, gate VDDH, source VDDL
   * - off_n
     - sg13_hv_nmos
     - 0.30
     - 0.45
     - drain OFF, gate VDDH, source VSS
   * - clear_ab
     - sg13_hv_nmos
     - 0.30
     - 0.45
     - drain AB, gate OFF, source VSS
   * - clear_xb
     - sg13_lv_nmos
     - 0.30
     - 0.13
     - drain XB, gate OFF, source VSS
   * - output_n
     - sg13_lv_nmos
     - 4.38
     - 0.13
     - drain Y, gate X, source VSS, two fingers
   * - output_p
     - sg13_lv_pmos
     - 3.06
     - 0.13
     - drain Y, gate X, source VDDL, two fingers

Each NMOS body is VSS and each PMOS body is its source. The edge on which Y
falls waits for the input inverter, because A falling turns off the
pull-down on X at once but X rises only after AB has risen and XB has
fallen. The sizes are skewed for that edge. The input inverter has a wide
PMOS, so that AB rises quickly. The load on XB is narrow, so that the
pull-down on AB wins quickly, and the load on X is wide, so that X rises
quickly once XB is low. The pull-down on A is wide enough to overcome the
wide load on X on the other edge. The output inverter has a wide NMOS,
which moves its threshold towards the edge that arrives late. The sizes
came from a search on the schematic netlist at the typical corner that
weighed the slower delay at 45 fF, the power and the input capacitance.
The input PMOS was widened afterwards from 4.20 um to 4.80 um, because
clear_ab and its strap load AB and slowed the falling edge.

The NMOS row is centred on y 3.15 um and the PMOS row lies near y 8.19 um.
The hv devices, the sense PMOS, off_p, off_n and clear_ab among them, lie
left of x 12.75 um under one thick-oxide box, and the lv devices lie right
of it. The sense PMOS, off_p and the lv loads share the n-well of VDDL, and
the input inverter's PMOS has an n-well of VDDH on its own. The pins A and Y are Metal2 straps on the
vertical tracks at x 3.75 um and x 19.25 um.

The layout passes signoff's drc, abutment, lvs, pex, lef and original checks
in ``signoff run signoff/central.toml``, abutted with idulc_levelup_1 in
every pair and flip, and its Liberty and Verilog pass the logic, liberty and
arcs checks at the three corners. Its datasheet is
``doc/datasheets/idulc_leveldown_1.rst``, which gives the figures of the
benches, the power-sequencing states among them.

5.4 idulc_universal_1
~~~~~~~~~~~~~~~~~~~~~

idulc_universal_1 is built on the area-optimal topology of the reference
paper, section 4.2. A transmission-gate switch sits ahead of
each converter, and the cell has two outputs, YH for up-conversion and YL
for down-conversion. Each converter has its own input, AL on the core side
and AH on the pad side, because one pin cannot carry two swings in Liberty
or in the sign-off benches. In a GPIO bit, AL comes from the core, YH drives
the pad, AH reads the pad and YL returns to the core.

The select code is given in the table below.

.. list-table:: Select code of the universal converters
   :header-rows: 1
   :widths: 10 10 16 32 32

   * - S1
     - S0
     - Mode
     - YH
     - YL
   * - 0
     - 0
     - block
     - released
     - 0
   * - 0
     - 1
     - down
     - released
     - AH on VDDL
   * - 1
     - 0
     - up
     - AL on VDDH
     - 0
   * - 1
     - 1
     - block
     - released
     - 0

YH is a three-state output and is driven only in up mode, so that the pad
can be driven from outside in the other modes. A select decoder on VDDL
makes the up and down enables, and a small cross-coupled level-up of each
enable drives the gates on the VDDH side.

The up switch passes only AL, so it is lv, and the core-side up enable
switches it. The down switch passes AH, so it is hv, and its PMOS gate is
driven to VDDH when it is off. The input of a converter whose switch is off
is held low by an NMOS driven from that switch's own control, so that the
switch opens as the hold closes. On a slow select edge, UP and UPB, which
come from the pass-gate decoder and its inverter, sit near mid-rail
together for a while. The up switch and the AL hold then conduct together
for a short time, and AL sources current through the switch into the hold.
No path connects AH to an lv device.

The rules below come from the second review of the plan and are
requirements of the cell. In them an output is low when it is below 5 % of
its own supply. YH is released when, pulled through 100 kOhm to either
rail, it stays within the same share of that rail.

VDDL lost in up mode (case 1)
   Once VDDL is off, the VDDL sense forces the YH enable to the disabled
   state, whatever its earlier state, and YH is released once the sense
   has acted. With slow models at low temperature the sense acts slowly,
   and YH stays driven for a long time after VDDL falls (section 2.4). A
   sizing skew that settles the enable's latch only when VDDL starts from
   0 V is not enough. The power-up bench ramps VDDL down from up mode as
   well as up from 0 V, with VDDH up and YH pulled to each rail in turn,
   and YH must be released in every settled case.

VDDH off (case 4)
   YL is gated by the core-side down enable in a gate powered from VDDL.
   With VDDL up and VDDH off, YL is low in block and up modes.

Mode rows (case 5)
   The mode rows are split by mode. In block mode, YH is released and YL
   is low, with AL and AH at either level. In down mode, YH is released and
   YL follows AH. In up mode, YL is low with AH at either level.

The architecture, section 4.3, still describes only the settling of the
enable from 0 V and a bench that ramps VDDL up. The rules above replace
that part.

The schematic ``cells/idulc_universal_1/schematic.py`` has 76 transistors,
27 thin-oxide and 49 thick-oxide, against the 24 of the reference paper's
universal converter. The difference is the price of the rules above and of
the power sequencing of section 2.4. The blocks of the cell are given
below.

.. list-table:: Blocks of idulc_universal_1
   :header-rows: 1
   :widths: 30 12 58

   * - Block
     - Devices
     - Function
   * - Select decoder on VDDL
     - 14 lv
     - Inverters of S0 and S1, pass-gate decoders that make UPB and DOWNB,
       and inverters that make the core-side enables UP and DOWN. A pass
       gate leaves no node between two series devices that are both off.
   * - Enable level-ups on VDDH
     - 8 hv
     - One cross-coupled level-up for each enable, making UP_HIGH,
       UP_HIGHB, DOWN_HIGH and DOWN_HIGHB.
   * - Up path
     - 5 lv, 10 hv
     - The lv switch on AL with its hold, the input inverter, the
       cross-coupled level-up of idulc_levelup_1, and the three-state
       inverter on VDDH that drives YH. Its PMOS enable sits at VDDH and
       its NMOS enable at YH, so that each inner node is held by a device
       that is on while YH is released. A small PMOS holds the inner node
       of the PMOS pair at VDDH then, and a PMOS on UP_X takes the inner
       node of the NMOS pair up to YH while YH is driven high.
   * - Down path
     - 7 lv, 7 hv
     - The hv switch on AH with its hold, the input inverter on VDDH, the
       level-down of idulc_leveldown_1 with its loads on VDDL, and the YL
       gate, a NOR of DOWNB and the level-down's node on VDDL.
   * - VDDL sense
     - 10 hv
     - The bias chain and mirror of idulc_levelup_1, which make VDDL_OFF
       while VDDL is off, and the three NMOS that VDDL_OFF turns on. These
       force both pad-side enables off and the up converter's output low,
       so that YH is released whatever the enables held before.
   * - VDDH sense
     - 1 lv, 14 hv
     - An inverter of VDDH on VDDL that makes VDDH_OFF, an hv PMOS gated by
       VDDH that holds the level-down's node at VDDL, and the clears and
       equalizers that VDDH_OFF turns on, which take every pad-side node to
       VSS while VDDH is off.

The stick diagram ``cells/idulc_universal_1/idulc_universal_1.stick`` puts
every thin-oxide device left of x 27.25 um and every hv device right of
it, so that one thick-oxide box covers the hv devices. From left to right
the cell holds the select decoder, the YL gate with the level-down's loads,
and the up switch with its input inverter on the thin-oxide side, then the
pull-downs of both converters, the up converter's loads, the output
three-state inverter, the enable level-ups, the down switch with its
input inverter, the force and equalize devices and the VDDL sense. The up
switch ends the thin-oxide side and the up converter's pull-downs begin the
thick-oxide side, so that the switch's outputs UP_A and UP_AB stay short.
A first floorplan, with the up converter at the far end of the cell, put
about four times as much wiring on them and missed the specification's YH
delay limits at every corner. A first output stage, an inverter followed by
a transmission gate, switched its inner node with the data and missed the
up-mode power limits. Both were measured with a scratch transient bench on
the extracted netlist, which the characterisation replaces.

The VDDL well holds the thin-oxide PMOS and the two hv PMOS of the VDDH
sense, and the VDDH well starts NW.b1 further right. Each device reaches
the channel between the rows on an access track, y 4.83 um for the NMOS
row and 7.77 um for the PMOS row, and Metal2 drops to a channel track.
Tracks below the NMOS row carry the converters' inputs and VDDH_OFF, and
tracks above the PMOS row carry the select enables past the converters. No
via sits on the edge tracks y 0.21 um and 11.13 um, because a row flipped
against the cell would bring its own vias within M2.b, as signoff's
abutment check showed on a first layout. The pins are S0 at x 2.25 um, S1 at 3.25 um, YL at 15.75 um,
AL at 22.75 um, YH at 38.75 um and AH at 55.75 um, each on Metal2.

A change of mode draws charge from the input whose switch it opens. The
bench ``universal_1_mode_change`` steps the selects through all twelve
changes between the four codes with AL and AH held at each level, each
select edge a straight ramp of 0.25 ns from 0 % to 100 %, and reads the
charge and the peak current of each input's source in the 8 ns after every
change that opens its switch. Such a change draws at most a quarter
of the charge that one edge of that input takes in the mode being left,
7 fC from AL and 35 fC from AH at the slow corner. It also draws at most
half the saturation current of that input's hold, 30 uA from AL and 55 uA
from AH. ``tests/built/test_switch_off_limit.py`` holds every corner to
these limits. A hold that closed 1.5 ns before its switch opened, the
failing case of the design review's finding M2, drew 67 fC at 57 uA from
AL and 118 fC at 99 uA from AH at the slow corner in a scratch run on the
extracted netlist with the switch gates delayed. The switch-off charge of
AH follows from the overlap and channel charge of the down switch, 5.15 fC
at the slow corner by hand from the kit's model parameters, and
``tests/built/test_switch_off_hand.py`` holds the bench's figure within a
factor of 1.4 of it. The same bench prints the glitch figures of YH and YL
that the specification's mode-change rows judge.

These figures hold for the bench's select edge. A slower select edge gives
a larger switch-off charge and a larger excursion of YH. With a select edge
of tens of nanoseconds, AL was seen to source more charge than its limit
above at the fast corner, in a run outside the project's benches. A block
that drives the selects with slow edges must allow for both.

The fault ``select_swapped`` of ``signoff/central.toml`` plants the patch
``tests/faults/select_swapped.patch``, which swaps the nets S0 and S1 in
every statement of the stick diagram. The compiler accepts the swapped
diagram, because the renaming is consistent, and signoff's lvs check finds
the select gates wired differently from the schematic.

5.5 idulc_universal_dox_1
~~~~~~~~~~~~~~~~~~~~~~~~~

idulc_universal_dox_1 is not built. It has the topology of
idulc_universal_1 and the sizes and oxides that the dual-oxide sweep chooses
(the architecture, section 7.2). Every requirement of section 5.4 applies to
it, and the specification holds the same rows for it.

5.6 idulc_levelup_fbb_1
~~~~~~~~~~~~~~~~~~~~~~~

idulc_levelup_fbb_1 is not built. It is idulc_levelup_1 with both hv input
NMOS in one isolated p-well. The well lies over nBuLay inside an n-well
ring on VDDH and has exactly one tie, to the VBB pin. A forward bias on VBB
lowers the threshold of the weak pull-downs. The junction-safe limit of VBB
comes from the body-bias study (the architecture, section 7.3) and is
printed in the cell's datasheet. With VBB at 0 V, the cell behaves as
idulc_levelup_1.

5.7 idulc_levelup_4
~~~~~~~~~~~~~~~~~~~

idulc_levelup_4 is not built. It has the converter core of idulc_levelup_1
and an output inverter four times as wide. It is the pad driver of the GPIO
slice.

5.8 idulc_leveldown_4
~~~~~~~~~~~~~~~~~~~~~

idulc_leveldown_4 is not built. It has the converter core of
idulc_leveldown_1 and an output inverter four times as wide, because its
output crosses the interface rows into the flip-flop rows and a long
core-side net needs the stronger edge.

5.9 idulc_isoclamp_1
~~~~~~~~~~~~~~~~~~~~

idulc_isoclamp_1 is not built. It holds a pad-side output at 0 while the
core may be off. It is an hv AND of A with the complement of ISO, on VDDH.
ISO comes from the always-on VDDH domain, so the clamp works with VDDL at
0 V.

The rule below comes from the second review of the plan, case 2, and is a
requirement of the GPIO slice. The clamp's ISO comes from a block pin in the
VDDH domain that is valid without VDDL. It does not come from a VDDL
flip-flop through idulc_levelup_1, whose Y is 0 V with VDDL off (section
5.2), so that ISO would be low and the clamp open exactly when the core is
unpowered. A slice bench with VDDH up and VDDL off checks that pad 3 stays at
0. The architecture, section 8, still takes ISO from a configuration
flip-flop through idulc_levelup_1, and this rule replaces that part.

5.10 idulc_biastap
~~~~~~~~~~~~~~~~~~

idulc_biastap is not built. It brings VBB into the row. It has a VBB pin on
Metal2 for the router, its ties, and an MOS decoupling capacitor from VBB to
VSS. VBB is decoupled to VSS and not to VDDL, because a weakly driven bias
would otherwise follow VDDL noise toward the junction limit. The schematic
holds these devices and ties, so LVS compares the cell with it. A bench
stands in for the logic check.

5.11 idulc_fill
~~~~~~~~~~~~~~~

idulc_fill is not built. It carries the four supply tracks and the wells
across an empty pad position and contains no device. A bench stands in for
the logic check.

6 Views
-------

Every view other than the schematic and the stick diagram is generated, and
``make`` writes it into ``build/``. ``make`` also refreshes the committed
views in ``lef/``, ``cdl/``, ``lib/`` and ``verilog/`` and the datasheets in
``doc/datasheets/``, and signoff's rebuilt check compares the committed
views with the ones just built. The views of each cell and where they are
generated are given below.

.. list-table:: Views of a cell
   :header-rows: 1
   :widths: 18 22 36 24

   * - View
     - Source
     - Generator
     - State
   * - Schematic (CDL)
     - Hdl21 module
     - ``idulc/cdl.py`` in the Hdl21 environment ``.venv/hdl21``, because
       the CDL netlister of vlsirtools 7.0.0 raises NotImplementedError. It
       writes the kit's CDL form with a ``*.PININFO`` line.
     - Written for idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1
       and committed in ``cdl/``.
   * - Layout (GDS)
     - stick diagram
     - the stick compiler ``idulc/stick.py`` (section 4)
     - Written for idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1
       into ``build/gds/``. It is not committed.
   * - LEF
     - layout and CDL
     - ``idulc/lef.py``, from the pin, label and metal shapes of the GDS
       and the pin directions of the CDL. It also writes the site LEF
       ``idulc_site.lef`` from the invariant table.
     - Written for idulc_levelup_1, idulc_leveldown_1, idulc_universal_1 and
       the site, committed in ``lef/``.
   * - Extracted netlist
     - layout
     - ``signoff extract signoff/central.toml``, the netlist that signoff's
       own simulations use, with wiring capacitance
     - Written into ``build/extracted/``. It is not committed.
   * - Liberty, one file a corner
     - extracted netlist
     - the characteriser ``idulc/characterise.py`` and the Liberty writer
       ``idulc/liberty.py`` (section 6.1)
     - Written for idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1
       at the three corners, committed in ``lib/``.
   * - Verilog
     - typical Liberty
     - ``idulc/verilog.py`` (section 6.2)
     - Written for idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1,
       committed in ``verilog/``.
   * - Datasheet
     - bench results and Liberty
     - ``idulc/datasheet.py`` (section 6.3)
     - Written for idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1,
       committed in ``doc/datasheets/``.

The layout, LEF and Liberty targets of the Makefile depend on the kit
files that the invariant and rule tables read, the sg13g2_io LEF, the rule
values and the extra rule deck, so that a change of the kit's pad width or
of a rule rebuilds every view that uses it. ``tests/test_stick.py`` builds
a copy of the tree against a copied kit, widens the pad to 90 um, and
checks that the layout and both LEFs come out 90 um wide.

The tests in ``tests/test_cdl.py`` and ``tests/test_lef.py`` check both
writers on a test inverter and check that a wrong port list, a missing
``*.PININFO`` line, an unknown pin direction, a pin without a shape and a
missing input fail.

6.1 Characterisation and Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characteriser runs ngspice on the extracted netlist with the kit's MOS
models of each corner, one thread a run and one run folder a corner and
arc. All points of an arc and corner share one run, which holds 30 copies of
the cell, each with its own ramp, load and supply sources, rising and then
falling. A second run at the operating point gives the leakage. The make
target of each corner is a job of its own, so the three corners run in
parallel. The conditions of the tables are given below.

.. list-table:: Conditions of the Liberty tables
   :header-rows: 1
   :widths: 34 66

   * - Quantity
     - Value
   * - Input slew, 20 % to 80 % of the pin's own swing
     - 0.02, 0.06, 0.15, 0.4 and 1.0 ns, driven as a straight ramp.
       Behind a real cell the rising output of an up-converting cell is
       slower than the table at the same slew, because its ratioed hv
       pull-down needs nearly all of VDDL on its gate, which a real edge
       reaches late, so a path through it needs that margin.
   * - Load
     - 10 fF, 45 fF, 90 fF, 200 fF, 500 fF and 1 pF, with max_capacitance
       at 1 pF
   * - Delay
     - from 50 % of the input pin's own swing to 50 % of the output pin's
       own swing
   * - Output slew
     - 20 % to 80 % of the output pin's own swing
   * - Energy
     - per output edge and per supply, the charge of each supply over the
       edge's window less its standing current, with the load's C V^2 taken
       off the edge that charges it
   * - Leakage
     - per input state and per supply at the operating point, with
       cell_leakage_power as the mean of the states
   * - Pin capacitance
     - charge over swing at the lightest load, the mean of the five slews

Each library declares a voltage map for VDDL, VDDH, VSS and VBB, a pg_pin
for each (VBB as pg_type pwell), the related power and ground pins of every
signal pin, and the level-shifter attributes is_level_shifter,
level_shifter_type, input_voltage_range, output_voltage_range,
level_shifter_data_pin, input_signal_level and power_down_function. The
writer derives each power_down_function from the domains of the output and
of the inputs in its function, so the Y of idulc_levelup_1 has
``!VDDH + !VDDL + VSS`` and the Y of idulc_leveldown_1 has
``!VDDL + !VDDH + VSS``. Both cells hold Y at 0 V while the other supply is
off (sections 2.4, 5.2 and 5.3), which the Liberty does not state. It marks
Y powered down then, which is the safer reading for a tool. The nominal
voltage of each library is VDDL of its corner.

An arc's side inputs come from the cell table. Where the output follows
the related input in several side states, the inputs that stay fixed form
the arc's ``when``, and the free ones are held low in the run. The arcs of
idulc_universal_1 are given below, each with its ``when``.

.. list-table:: Arcs of idulc_universal_1
   :header-rows: 1
   :widths: 16 10 30 20 24

   * - Related pin
     - Output
     - Timing type
     - when
     - Slews
   * - AL
     - YH
     - combinational, positive
     - ``!S0 & S1``
     - five
   * - S0
     - YH
     - three_state_enable, negative, and three_state_disable, positive
     - ``S1``
     - three
   * - S1
     - YH
     - three_state_enable, positive, and three_state_disable, negative
     - ``!S0``
     - three
   * - AH
     - YL
     - combinational, positive
     - ``S0 & !S1``
     - five
   * - S0
     - YL
     - combinational, positive
     - ``AH & !S1``
     - three
   * - S1
     - YL
     - combinational, negative
     - ``AH & S0``
     - three

The select arcs take the fastest, the middle and the slowest slew, 0.02,
0.15 and 1.0 ns, because the selects change seldom and their runs cost most
of the cell's characterisation. A three-state run holds a copy for each grid
point and each level of AL. The select enables YH at its first edge, with YH
started at the other rail by ``.ic``, as signoff starts an enabled output.
At four fifths of the enabled window a pull of 100 kOhm to the other rail
turns on, the pull of the specification's mode rows, and the select
releases YH at its second edge. The release delay runs from 50 % of the
select's swing until YH has moved a tenth of its swing. The release's
transition is that of a straight ramp with the slope of its first fifth,
six times its time from a tenth to a fifth of the swing, because the pull
moves a 1 pF load too slowly for a 20-80 % slew. At heavy loads both are
mostly the pull's time constant. The enable arcs carry no energy tables.
YH carries the ``three_state`` function ``!(S1 & !S0)`` and the capacitance
of the released pin, the charge over the swing of a straight ramp of the
middle slew driven onto it in block mode. idulc_universal_1 is a level
shifter of type HL_LH. AL and AH are its data pins, and every input states
its ``input_signal_level``.

One characterisation of idulc_universal_1 at the typical corner, on the
whole grid of every arc, took 1154 CPU seconds, of which the two three-state
runs took 570. With three slews on the select arcs it takes 670 to 790 CPU
seconds a corner, and the three cells together about 2500 CPU seconds at
the three corners. A characterisation follows from its inputs alone: the
extracted netlist, the grid, the characteriser and the modules it runs, the
corners file, the kit's MOS models and the ngspice that runs them. Each
record carries the sha256 of these inputs, and ``make`` commits the records
in ``lib/characterisation/``. The characteriser uses a committed record
again where its digest equals that of this build's inputs, and runs the cell
anew where any input has changed. signoff's arcs check simulates every
Liberty file again at its sample points in every run, and its rebuilt
check holds the Liberty written from the records to the committed one.
``tests/built/test_records_current.py`` fails when a record that the build
used is not the committed one, so that CI never characterises a cell whose
new record was left uncommitted.

The tests in ``tests/test_characterise.py`` check that a failed measure, a
garbled or truncated ngspice output, a missing figure and a missing netlist
fail. ``tests/test_liberty.py`` checks the writer on a small case.
``tests/built/test_liberty_built.py`` reads every library just built in
OpenSTA and Yosys and fails on any warning. ``tests/built/test_liberty_point.py``
simulates the middle point of the typical table, 0.15 ns and 45 fF, in a
deck of its own, and holds both delays and both slews within 2 % of the
table and nearer their own edge than the other. signoff simulates neither a
release nor the capacitance of a three-state output, so
``tests/built/test_release_point.py`` reads the release delays and slews of
S1 to YH at the same point from waveforms of its own, within 3 %, and holds
YH's capacitance within a tenth of the mean of its small-signal capacitance
over its swing, from AC analyses at five bias points. One characterisation took
21 s at typical, 18 s at slow and 24 s at fast, with the three corners in
parallel on eight cores.

6.2 Verilog
~~~~~~~~~~~

The Verilog model has the Liberty function and a specify block. Each
specify delay is the typical Liberty table entry at the middle slew,
0.15 ns, and the 45 fF load. An arc with a ``when`` becomes a conditional
path. A three-state output is at z while its ``three_state`` function is
true, and each select's enable and release arcs become one path with the
six delays 01, 10, 0z, z1, 1z and z0. Paths carry no polarity, as in the
kit's own models, because Yosys refuses a polarity before ``=>``. The model has no supply ports, as the kit's own
models have none. ``tests/test_verilog.py`` checks that entry for each arc
and edge, and that a Liberty without that index or arc fails.

6.3 Benches and datasheets
~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification rows of a cell read the figures of its benches in
``benches/``. Each bench is a plain ngspice deck that instantiates the cell
by name and takes VDDL, VDDH and VBB from the parameters vdd, vddh and vbb.
signoff's spec check runs the decks on the extracted netlists at each
corner of each row, once in a run. The transient and lowest-VDDL decks of
the up-converting cells also run at the three worst points of section 2.3.
Every test and datasheet that reads a bench figure of an idulc cell takes
it from that run, from the log that signoff leaves of each bench and point
in ``build/signoff/central/spec/``, through ``idulc/results.py``. The
lowest input level of the level-down is a study figure that no locked row
reads, so a stretch row of ``signoff/central.toml``, which gates nothing,
has signoff run its bench as well.

The bench runner ``idulc/bench.py`` runs the same decks on the kit's
counterpart of each cell, from the kit's schematic netlist through an
adapter subcircuit, at the same points. Those figures depend only on the
kit and the decks, so ``make kit`` runs them outside CI and writes them
into a committed report of the kit's cells, which names its run. CI
simulates one typical point of each kit cell again and fails where a figure
differs from the report by more than 1 %. The adapter of sg13g2_LevelUp
holds the kit's whole cell. The adapter of sg13g2_LevelDown holds the kit's
level-down core without its secondary protection, because the level-down
limits are derived from that core and the protection's dantenna model stops
ngspice on a falling edge. The runner derives that core at run time from
the device lines of sg13g2_LevelDown in the kit's netlist and writes it only
into the deck of each run under ``build/kit/``. It is never committed and
never used as a library cell, and any line of the kit's subcircuit that the
runner does not understand stops the run. CI prints the seconds of every
ngspice run of signoff's spec check and of the characterisation.
The benches of idulc_levelup_1 are given below.

.. list-table:: Benches of idulc_levelup_1
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - ``levelup_1_transient``
     - The settled levels of Y at 1 pF, read at the ends of 100 ns
       half-periods. The rise and fall delays at 45 fF and at 200 fF. The
       average power of all supplies at 10 fF, 45 fF and 90 fF over four
       whole periods of a 100 MHz square wave on A, and the internal power
       at 45 fF. A is driven by a straight ramp of 0.15 ns from 20 % to
       80 %, the middle slew of the Liberty tables.
   * - ``levelup_1_lowest_vddl``
     - The lowest VDDL at which Y reaches 95 % of VDDH and falls to 5 %
       within half a period at 100 MHz, with 45 fF, for two whole periods.
       The sweep lowers VDDL from its corner value in 10 mV steps and stops
       at the first failure, so the cell works at every step above the
       figure.
   * - ``levelup_1_power_up``
     - The power-sequencing states of section 2.1. VDDH ramps up with VDDL
       and A at 0 V, VDDL ramps down from each input state with VDDH up,
       each ramp in 1 us and in 1 ms, and both supplies stay up in each
       input state. It gives Y in each state, its distance from the nearer
       rail, the VDDH current with VDDL off and the current of all supplies
       with both up, each the highest over its cases.

Every figure of a power-sequencing bench is read in the settled state of
section 2.4. Each case has a copy of the cell on supply sources of its own.
The transient runs for 3 ms and is doubled, three times at most, until no
node of any copy, the cell's internal nodes among them, moves by more than
1 mV over its last millisecond. A DC operating point is then taken with
every source at its last value and every node seeded with its last value
through ``.nodeset``, and Y must agree with the transient within 1 mV. The
figures are the operating point's. A case that does not settle, or whose
operating point disagrees, prints no figure, so that its rows fail. The
decks name the cells' internal nodes, so the runner does not run them on
the kit's cells.

The benches of idulc_leveldown_1 are given below.

.. list-table:: Benches of idulc_leveldown_1
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - ``leveldown_1_transient``
     - The settled levels of Y at 1 pF, the rise and fall delays at 45 fF
       from 50 % of VDDH on A to 50 % of VDDL on Y, the average power at
       10 fF, 45 fF and 90 fF, and the internal power at 45 fF, as in the
       level-up deck. signoff runs it for the rows of the cell.
   * - ``leveldown_1_lowest_input``
     - The lowest high level of A at which Y reaches 95 % of VDDL and falls
       to 5 % within half a period at 100 MHz, with 45 fF, for two whole
       periods, with both supplies at the corner's values. The sweep lowers
       the level from VDDH in 10 mV steps and stops at the first failure.
       Only the stretch row ``leveldown_1_lowest_input_goal`` reads it, for
       the datasheet and the paper study.
   * - ``leveldown_1_power_up``
     - The same states with the roles of the supplies exchanged. VDDL ramps
       up with VDDH and A at 0 V, VDDH ramps down from each input state with
       VDDL up, and both supplies stay up in each input state.

The benches of idulc_universal_1 are given below.

.. list-table:: Benches of idulc_universal_1
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - ``universal_1_modes``
     - YH and YL in each mode with both supplies up, in every select code
       and with AL and AH at each level, read at the end of a 5 us
       transient. YH is pulled to VSS and to VDDH through 100 kOhm in turn
       in block and down modes, where the cell must release it.
   * - ``universal_1_power_up``
     - The power-sequencing states of section 2.4 and the rules of section
       5.4. VDDH ramps up with VDDL and every input at 0 V, VDDL ramps down
       from up, block and down modes, VDDL ramps up with VDDH at 0 V, VDDH
       ramps down from block, up and down modes, and VDDL ramps up after
       VDDH in every select code. The ramps take 1 us and 1 ms. In the
       ramps down from up mode, YH is pulled away from the level at which
       AL drives it, so that a YH that is not released shows. It gives YH
       with VDDL off, YL with VDDH off and its distance from the nearer rail
       after VDDH falls in down mode, the VDDH current with VDDL off, the
       VDDL current with VDDH off and the static current, each the worst
       over its cases. It also gives ``lv_gate_overdrive_v``, the largest
       voltage across any lv device's gate less VDDL over the whole
       transient of each of its cases, for design review R2, which
       ``tests/built/test_universal_overdrive.py`` judges against 0.05 V.
       No case ramps VDDH with VDDL already up. In that order, VDDH_OFF
       falls from VDDL as VDDH rises and kicks DOWN_XB below VSS through
       its clear while every device on DOWN_XB is off, until the latch
       resolves. With a VDDH ramp of 1 us the voltage between gate and
       drain of the level-down's lv load PMOS then exceeds VDDL by more
       than that margin, most in down mode, so the check fails in that
       case. A ramp of 1 ms stays within the margin. idulc_leveldown_1
       kicks its XB below VSS in the same way, and the drain to source
       voltage of its lv load exceeds VDDL by more than the margin, which
       no figure reads.
   * - ``universal_1_transient``
     - In up mode, the settled levels of YH at 1 pF, the delays of YH at
       45 fF, and the average power at 10 fF, 45 fF and 90 fF over whole
       periods of a 100 MHz square wave on AL. In down mode, the settled
       levels and the delays of YL and the average power at 45 fF. The
       delays and the power come from a first transient with steps of
       10 ps, and the settled levels from a second with the loads switched
       to 1 pF and steps of 1 ns, because one transient of both took six
       times as long.
   * - ``universal_1_lowest_vddl``
     - The lowest VDDL at which YH in up mode reaches 95 % of VDDH and falls
       to 5 % within half a period at 100 MHz, with 45 fF, as in the
       level-up deck, with S1 and AL on the swept VDDL.
   * - ``universal_1_mode_change``
     - The charge and the peak current of AL and AH after every mode change
       that opens their switch, and the largest excursion of YH and YL
       beyond the band between their settled levels, over all twelve
       changes between the four select codes with AL and AH at each level
       (section 5.4).

The power-sequencing deck of idulc_universal_1 settles as the others do,
with four differences. It runs each case alone, on one copy of the cell on
the case's own supplies, with its own transients, doubled as needed, and
its own seeded operating point. A high input follows its supply through a
controlled source of gain 1 and a low one sits at gain 0, and the current
of each source counts to that supply. Run together, the cases cost about
four times as much, because every copy took the steps of every other's
ramps. Its first transient is 4 ms, because nodes held by leakage alone
still moved by up to 0.54 mV between 2 and 3 ms at the fast corner, and its
steps are at most 200 us. It seeds every watched node for the operating
point and compares YH, YL and the four latch nodes UP_HIGH, DOWN_HIGH, UP_X
and DOWN_X with the transient. The deck uses KLU with xmu 0.3, because
without the damping the trapezoidal integration rang on lv nodes floating
near VSS and cost 9 to 14 cases a second transient.

Each kind of figure is compared once with a second calculation. The load
part of the power at typical, taken between two loads, lies within 1 % of
the load difference times VDDH squared times 100 MHz
(``tests/built/test_power_hand.py``). A bisection of the same criterion to
2 mV agrees with the lowest-VDDL sweep within one step
(``tests/built/test_lowest_vddl_search.py``), and a bisection of the lowest
input level of idulc_leveldown_1 agrees with its sweep in the same way
(``tests/built/test_lowest_input_search.py``). The static current and the
VDDH current with VDDL off of idulc_levelup_1 agree with plain DC operating
points of one copy of the cell in each state within 1 % at the three
corners (``tests/built/test_power_up_hand.py``). ``tests/test_bench.py``
runs the power-sequencing decks on behavioural stand-ins whose figures are
known by hand, with cases just past each limit, the highest case in either
order, a node that moves just too fast to settle, and operating points just
within and just past 1 mV of the transient. The runner composes a deck as
signoff does, so that the kit's figures stand on the same footing. Its
figures of idulc_levelup_1 at one worst point equal those of signoff's own
run within 1e-5 (``tests/built/test_bench_agrees.py``). ``tests/test_bench.py`` runs the
decks on ideal stand-in cells with known delays, levels and power, and
checks that a missing, failed or garbled figure fails.

The datasheet writer ``idulc/datasheet.py`` turns the figures of signoff's
run, the report of the kit's cells and the Liberty files into one page a
cell in ``doc/datasheets/``, with the kit's cell and the reference paper
beside and the limits of the locked specification. ``make`` writes the
pages. CI writes them again from its own run into ``build/datasheets/`` and
fails where a line differs from the committed page. The pages print each
figure to fixed digits, so a figure that rounds alike prints alike, and a
page names the run that made it by its make target and the sources
committed with it, not by a commit, so that it changes only when a figure
does. ``tests/test_datasheet.py`` checks the writer on made-up results,
that a missing point, figure or kit result fails, and that a stale figure
in a copy of a committed page fails the comparison.

7 Own Checks
------------

The project writes two checks that signoff does not make. Each is product
code with short tests.

7.1 Pin access
~~~~~~~~~~~~~~

The pin-access check is built in ``idulc/pinaccess.py`` and runs as
``python3 -m idulc.pinaccess FILE.lef ...``. It judges each signal pin of
every MACRO in the LEF files given as a router reaches it, through a Via2
for a Metal2 pin and through a Via1 for a Metal1 pin. For each pin it
checks the items below.

* Each shape lies on Metal1 or Metal2, on the kit's manufacturing grid and
  inside the MACRO's SIZE, and each rectangle is centred on a track of its
  layer's direction.
* No shape of the pin touches a shape of another pin on the same layer.
* The pin holds at least two grid points where the via counts as an access
  point. The via's metal on the pin layer must fit wholly inside the pin.
  That metal, the cut and the landing on the next layer up must keep the
  kit's minimum space from every OBS, from every other pin and from the
  cell's own Metal3 supply tracks. The landing lies along its layer's
  routing direction, and the whole via lies inside the SIZE. A point that
  two pins could use counts for neither.

The grid and the number of access points come from the invariant table,
and the via, its enclosures and the spaces from the kit's rules by name.
Power and ground pins are not judged, but their shapes block. A file
without a MACRO must hold a whole SITE with its SIZE. Each MACRO is judged
on its own, and one without a signal pin is a finding unless the cell table
lists its cell with none. Any line the reader does not understand, an
ORIGIN other than 0 0 and a MACRO without a SIZE stop the check with the
file and line. The check exits with 0 when signal pins were judged and all
passed, with 1 on any finding, and with 2 on an unreadable input or a
missing kit file. A pin with too few access points lists each lost point
and what blocks it.

``make test`` runs the check on every LEF just built. On the LEFs of
idulc_levelup_1, idulc_leveldown_1 and idulc_universal_1 it judges the ten
signal pins, A and Y of the first two and AL, AH, S0, S1, YH and YL of the
third, and reports no finding. The fault ``pin_off_grid`` of
``signoff/central.toml`` patches the stick compiler so that it draws the
pin Y of idulc_leveldown_1 0.10 um right of its track. signoff applies the
patch to a copy of the project, where ``make pinaccess`` rebuilds the layout
and the LEF and the check reports the pin off the tracks at x 19.35 um. The
design review of the plan explains why the fault sits in the compiler and
not in a stick diagram (R4).

The tests in ``tests/test_pinaccess.py`` hold a case for each way that the
third review of the plan found the earlier check too lenient (R14), and
cases just past each limit, such as a pin 0.005 um off its track, a shape
half a grid step off the manufacturing grid, a pin with one access point
against one with two, an OBS at the minimum space against one within it,
and a landing at the cell's edge against one past it. They check that only
the bad one of two pins is reported in either order and that garbled
inputs fail with the file and line.

The study ``studies/pin_access/`` compares the check with OpenROAD. Its
script places each cell alone as a fixed instance on the invariant tracks
and runs OpenROAD's pin access, and ``studies/pin_access/comparison.txt``
gives both sets of points for every pin. On the four pins of the two cells
the check and OpenROAD find the same three points each. On the test cases
that OpenROAD could compare, no point that the check counts is one that
OpenROAD can't use, and the check is the stricter in a few, such as two
identical pins, which OpenROAD accepts. The file names the command and
commit that wrote it. The study was run before idulc_universal_1 was drawn,
and its pins are not in it.

7.2 Oxide rule check
~~~~~~~~~~~~~~~~~~~~

The oxide rule check is built in ``idulc/oxide.py`` and runs as
``python -m idulc.oxide FILE ...``. For the subcircuit of each cell of the
cell table in a CDL or extracted netlist, it bounds the highest voltage that
each net can reach at the fast corner. The supplies sit at their fast
values, and each input port at the fast value of its domain, which the cell
table ``idulc/cells.py`` gives once for every input. Every other net starts
at 0 V and rises to a fixed point. A PMOS channel passes the bound of its
other terminal, and an NMOS channel passes at most its gate's bound less the
lowest threshold of its oxide. A resistor passes and a capacitor passes
nothing. Any sg13_lv device with a terminal pair whose bound exceeds VDDL at
the fast corner fails.

The lowest thresholds are constant-current thresholds at 100 nA times W/L of
a 10 um by 10 um device at zero body bias. They were taken at the corner and
temperature that give the lowest value, the fast models at 125 C. The table
below gives the values that the check uses and the simulated ones.

.. list-table:: Lowest NMOS thresholds of the oxide rule check
   :header-rows: 1
   :widths: 30 35 35

   * - Model
     - Value in the check
     - Simulated, fast models, 125 C
   * - sg13_lv_nmos
     - -0.05 V
     - -0.012 V
   * - sg13_hv_nmos
     - 0.35 V
     - 0.385 V

The lv value is negative because the long lv NMOS at the fast corner and
125 C already carries 100 nA at 0 V on its gate. The test
``tests/test_oxide.py`` simulates both again and fails if a value lies above
its simulated threshold or more than 0.15 V below it.

The check exits with 0 and a last line ``oxide: PASS`` when every netlist
passes, with 1 and ``oxide: FAIL`` on a finding, and with 2 and
``oxide: ERROR`` when a netlist can't be judged. A missing file, a line it
can't read, an unknown device model, a netlist without a cell subcircuit
and a port that the cell table lacks are errors. ``make test`` runs it on
every CDL and extracted netlist just built. On idulc_levelup_1 the highest
bound on an lv device is 1.32 V, VDDL at the fast corner, in both
netlists.

The fault ``hv_to_lv`` of ``signoff/central.toml`` plants the patch
``tests/faults/hv_to_lv.patch``. It turns the pull-down on A of
idulc_levelup_1 into an sg13_lv device in the schematic and in the stick
diagram. The stick compiler draws one thick-oxide box around all hv active
and refuses lv active inside it, so the patch also moves the three fingers
beside the input inverter. The check must then fail on the patched netlists.
``tests/test_faults.py`` applies the patch to a copy and checks the same.

8 Sign-off
----------

8.1 Configurations
~~~~~~~~~~~~~~~~~~

signoff is the sign-off of the library. It is installed on the machine and
is not part of this repository. The project configures it in the files
below.

.. list-table:: Sign-off configurations
   :header-rows: 1
   :widths: 34 66

   * - File
     - Contents
   * - ``signoff/central.toml``
     - The central cells as they are built, now idulc_levelup_1,
       idulc_leveldown_1 and idulc_universal_1, with paths into ``build/``,
       the Liberty files of each corner, the benches, the committed views to
       compare, the faults ``hv_to_lv``, ``pin_off_grid`` and
       ``select_swapped``, and the central block (section 8.4). It includes ``signoff/central.limits.toml``.
   * - ``signoff/idulc.toml``
     - The other seven cells and the GPIO slice. It is not written yet. It
       will include ``signoff/idulc.limits.toml``.
   * - ``signoff/idulc.corners.toml``
     - The kind, the kit and the three corners, included by both limits
       files. It is locked.
   * - ``signoff/central.limits.toml``
     - The specification rows of the three central cells. It is locked.
   * - ``signoff/idulc.limits.toml``
     - The specification rows of the other seven cells and the slice. It is
       locked.

The locked files are copies of the shared specification, which signoff
compares in its lock check. They are never edited in this project. ``make
test`` runs ``signoff run signoff/central.toml`` on what it has just built. signoff's drc check does not run antenna rules, and runs density
rules only on cells marked for them.

8.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

Each specification row reads one figure of one bench, named
``BENCH.FIGURE``, such as ``levelup_1_transient.rise_ps``. A bench is named
after its cell without the ``idulc_`` prefix, or after the slice, and after
what it runs, such as ``transient``, ``lowest_vddl``, ``modes`` or ``power_up``. A row is named
after the cell and the figure, with a suffix where it needs one. The suffix
``_typ``, ``_slow`` or ``_fast`` marks a row that holds at one named corner
only. The suffix ``_worst`` marks a row at the worst supply case of section
2.3, judged at the slow corner over VDDH and temperature. The suffix
``_goal`` marks a stretch row. A row without a corner suffix holds at every
named corner. The benches run on the extracted netlists. The rows are
grouped below.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 34 36 30

   * - Rows
     - Cells
     - Limit
   * - ``CELL_swing_low``, ``CELL_swing_high`` (YH and YL rows for the
       universal converters)
     - every converter and the clamp
     - At 1 pF, the output is low at most 5 % and high at least 95 % of its
       own supply.
   * - the same swing rows with ``_worst`` (YH rows for the universal
       converters)
     - the up-converting cells
     - as the swing rows
   * - ``levelup_1_rise_*``, ``levelup_1_fall_*`` at 45 fF
     - idulc_levelup_1
     - at most 740 ps typical, 1490 ps slow, 490 ps fast and 1800 ps at
       the worst supply case
   * - ``levelup_1_power_*`` at 45 fF and 100 MHz
     - idulc_levelup_1
     - at most 110 uW typical, 98 uW slow and 130 uW fast
   * - ``CELL_lowest_vddl`` and ``CELL_lowest_vddl_worst``
     - the up-converting cells
     - at most 1.00 V
   * - ``leveldown_1_rise_*``, ``leveldown_1_fall_*`` at 45 fF
     - idulc_leveldown_1
     - at most 420 ps typical, 680 ps slow and 260 ps fast
   * - ``CELL_block_yh_low``, ``CELL_block_yh_high``, ``CELL_block_yl``,
       ``CELL_down_yh_low``, ``CELL_down_yh_high``, ``CELL_down_yl_low``,
       ``CELL_down_yl_high``, ``CELL_up_yl``
     - both universal converters
     - the mode rules of section 5.4
   * - ``CELL_vddl_off_yh_low``, ``CELL_vddl_off_yh_high``,
       ``CELL_vddh_off_yl``
     - both universal converters
     - the supply rules of section 5.4
   * - ``levelup_1_rise_200f_*``, ``levelup_1_fall_200f_*`` at 200 fF
     - idulc_levelup_1
     - at most 1050 ps typical, 2000 ps slow and 720 ps fast
   * - ``CELL_vddl_off_y``, ``CELL_vddl_off_hold``,
       ``CELL_vddl_off_current``
     - the level-ups
     - In the settled state after VDDH ramps up with VDDL at 0 V, Y is
       below 5 % of VDDH. After VDDL ramps down from either input state, Y
       is within 5 % of a rail. The VDDH current of every such state is at
       most 10 nA.
   * - ``CELL_vddh_off_y``, ``CELL_vddh_off_hold``,
       ``CELL_vddh_off_current``
     - the level-downs
     - the same rules with the supplies' roles exchanged
   * - ``CELL_static_current``
     - every converter and the clamp
     - With both supplies up, the current of all supplies in each settled
       input state and mode is at most 100 nA.
   * - ``universal_1_yh_*``, ``universal_1_yl_*`` delays at 45 fF and
       ``universal_1_up_power_*``
     - idulc_universal_1
     - the limits of idulc_levelup_1 for YH and up mode, and of
       idulc_leveldown_1 for YL
   * - ``isoclamp_1_vddl_off_iso``
     - idulc_isoclamp_1
     - With VDDL off, VDDH up and ISO high, Y is low.
   * - ``slice_vddl_off_pad3``
     - the GPIO slice
     - With VDDH up and VDDL off, pad 3 is low.
   * - rows ending in ``_goal``
     - idulc_levelup_1 and the lowest VDDL of the up-converting cells
     - Half the kit level-up's delay and internal power, and a lowest VDDL
       of 0.90 V. These rows gate nothing.

Delays are measured from 50 % of the input's own swing to 50 % of the
output's own swing. Power is the average of all supplies over whole
periods of a square wave on the data input at 50 % duty. The level-up
limits are the slower edge of the kit's sg13g2_LevelUp at the same corner
and load, rounded up, and its power rounded up. The level-down limits are
the slower edge of the kit's sg13g2_LevelDown core without its protection.

The benches of idulc_levelup_1 and idulc_leveldown_1 exist (section 6.3),
and every row of the two cells passes. The mode and power-sequencing
benches of idulc_universal_1 exist, and their rows are judged. Its
transient and lowest-VDDL rows, and the rows of the other cells, have no
bench yet and stand on the pending list.

8.3 Verdict and pending list
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list ``signoff/pending``, which CI
prints. The pending list holds every open item of the library, and the
library is not released while the list holds a row.

A pending row is keyed by the configuration's name, the check and the item,
such as ``central:spec:levelup_1_rise_typ`` or ``central:liberty``. Rows
keyed ``plan:`` are the project's own and name the parts of the
architecture that are not built yet, such as ``plan:cell:idulc_fill``,
``plan:bench:biastap_coupling`` or ``plan:fault:pin_off_grid``. A row whose reason
starts with ``tool:`` marks a fault of signoff itself, with the smallest
own check standing in.

``signoff run signoff/central.toml`` now ends with SIGNOFF OPEN. Its lock,
drc, abutment, lvs, pex, lef, original, routed, rebuilt and faults checks
pass on the three central cells and the central block. Its logic, liberty
and arcs checks pass on idulc_levelup_1 and idulc_leveldown_1 and are open
for idulc_universal_1, which has no Liberty or Verilog yet. Its spec check
passes every row of the first two cells and the mode and power-sequencing
rows of idulc_universal_1, and is open for the transient and lowest-VDDL
rows of idulc_universal_1, whose benches are not written yet. Each failing
item stands on the pending list.

8.4 Central block
~~~~~~~~~~~~~~~~~

The central block ``idulc_central`` proves that the central cells place and
route in a real block. Its netlist ``blocks/central/central.v`` holds the
central cells drawn so far and sg13g2_stdcell cells around them. A launch
flip-flop drives A of idulc_levelup_1, whose Y is the block pin
``pad_out``. The block pin ``pad_in`` feeds A of idulc_leveldown_1, a
capture flip-flop takes its Y, and a buffer drives ``data_out``. The same
launch flip-flop drives AL of idulc_universal_1, whose select bits are the
core pins ``select_0`` and ``select_1``. Its YH is the block pin
``pad_universal_out``, its AH is ``pad_universal_in``, and a second capture
flip-flop takes its YL to ``data_out_universal``. The
standard cells run on VDDL and VSS, and the idulc cells on all four
supplies.

``make block`` runs the flow ``blocks/central/flow.tcl`` in OpenROAD with
one thread and a fixed router seed, and ``make test`` runs it as a stage of
its own before signoff. The flow follows the architecture, section 2. It
makes a floorplan of 240 um by 34.02 um with three standard-cell rows, one
empty row above them, and the idulc row at y 18.90 um, a multiple of the
track pitch. It deletes every idulc_site row, fixes the idulc cells at x 0,
80 and 160 um, and makes the tracks of every layer from the invariant table
through an include that ``blocks/central/invariants_tcl.py`` writes. The
power grid joins the standard-cell rails and the idulc Metal3 tracks to the
block's supply pins. The flow then places the standard cells, routes the
block, and fails on any violation left after detailed routing. It also
writes the access points that OpenROAD found on each idulc pin.
``blocks/central/merge_gds.py`` merges the routed DEF with the kit's
standard-cell layout and the idulc layouts just built, and fails on a cell
without a layout. ``tests/test_block.py`` tests the include and the merge.

The ``[routed]`` section of ``signoff/central.toml`` names the block's ODB
and merged layout. signoff's routed check confirms that the block uses each
central cell as now drawn and runs the kit's DRC and LVS on it.

8.5 Continuous integration
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` installs what the project uses, calls ``make test`` and prints
the time of each stage, the seconds of every ngspice run of the spec check
and the pending list. Each simulation runs once in a run. signoff's spec
check runs the benches of the idulc cells, and the tests of what was built
and the datasheet comparison read its run. The kit's cells run outside CI
(section 6.3), and a characterisation record is used again while its
inputs are unchanged (section 6.1). The stages of a clean clone of commit
0b57776, run with an empty HOME under ``taskset -c 0,1``, took the seconds
given below, beside the budgets of the architecture, section 10.

.. list-table:: Stages of CI on two cores
   :header-rows: 1
   :widths: 40 20 40

   * - Stage
     - Seconds
     - Budget of the architecture
   * - install
     - 36
     - 1 min
   * - pytest
     - 98
     - 2 min
   * - build, pin access and oxide checks
     - 7
     - 2 min, with the characterisation
   * - central block
     - 29
     - 1 min
   * - ``signoff run signoff/central.toml``
     - 764
     - 15 min
   * - tests of what was built
     - 82
     - none
   * - datasheet comparison
     - 1
     - none
   * - total
     - 1017
     - 21 min for the central stages

The spec check's 48 ngspice runs took 1118 s together in that run. A CI run
in which a cell's inputs have changed characterises that cell at the three
corners, which adds up to about 2200 CPU seconds for idulc_universal_1 and
about 140 for each of the two drive-1 converters.
