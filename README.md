# idulc

## 1 Design

idulc is a library of core-to-pad interface cells for IHP SG13G2. Each cell sits between the 1.2 V core and the 3.3 V pad ring and is one pad pitch wide, so that a column of interface cells lines up with the pads of a GPIO bank. The pitch is the width of the kit's sg13g2_IOPadIn, read from the kit's LEF at build time. Every cell is 11.34 um high, three sg13g2_stdcell rows, and carries four Metal3 supply tracks that lie wholly inside it.

The library holds the ten cells listed below. The first three are the central cells and are built first.

| Cell | Function | Built |
|---|---|---|
| idulc_levelup_1 | cross-coupled level-up, drive 1, A (VDDL) to Y (VDDH) | layout, LEF, CDL, Liberty, Verilog, datasheet |
| idulc_leveldown_1 | differential-input level-down, drive 1, A (VDDH) to Y (VDDL) | layout, LEF, CDL, Liberty, Verilog, datasheet |
| idulc_universal_1 | universal converter: up, down and block modes, YH three-state | layout, LEF, CDL, Liberty, Verilog, datasheet |
| idulc_universal_dox_1 | universal converter after the dual-oxide sweep | no |
| idulc_levelup_fbb_1 | level-up with its input NMOS in an isolated p-well on VBB | no |
| idulc_levelup_4 | cross-coupled level-up, drive 4 | no |
| idulc_leveldown_4 | differential-input level-down, drive 4 | no |
| idulc_isoclamp_1 | output isolation clamp, Y = A and not ISO, on VDDH | no |
| idulc_biastap | VBB entry and decoupling for the row | no |
| idulc_fill | pitch filler that carries the tracks and wells | no |

The cells have four supply pins, given in the table below. Every cell has all four, so that every cell carries every track.

| Pin | Domain | Typical | Slow | Fast |
|---|---|---|---|---|
| VDDL | core supply | 1.20 V | 1.08 V | 1.32 V |
| VDDH | pad supply | 3.30 V | 3.00 V | 3.60 V |
| VSS | common ground | 0 V | 0 V | 0 V |
| VBB | body bias of isolated p-wells | 0 V | 0 V | 0 V |

The sign-off corners are typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C and fast_1p32V_3p60V_m40C. The up-converting cells are also judged with slow models at VDDH 3.00 V and 3.60 V and at -40 C and 125 C. The circuits, the grid and the specification are described in the idulc Library Description, and the findings of the plan's reviews in the idulc Review Table, both in doc/.

## 2 Commands

The two commands below do all set-up, including the Python environments in .venv/.

| Command | What it does |
|---|---|
| `make` | builds every view of every cell built so far into build/, refreshes the committed views in lef/, cdl/, lib/ and verilog/ and the characterisation records in lib/characterisation/, runs the benches through signoff's spec check, and writes doc/datasheets/ from that run |
| `make test` | runs the tests, builds into build/ from the sources, checks pin access on every LEF and oxides on every netlist just built, places and routes the central block in OpenROAD, runs `signoff run signoff/central.toml` on what it has just built, runs the tests that read that run, compares the committed datasheets with ones generated from it, and prints the seconds of every ngspice run |

A third command, `make kit`, runs the kit's sg13g2_LevelUp and sg13g2_LevelDown core on the project's bench decks and writes their figures into the committed report studies/kit_cells/figures.csv. It runs outside CI, because those figures depend only on the kit and the decks. CI simulates one typical point of each kit cell again and fails where it differs from the report by more than 1 %.

## 3 Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. It judges what the project has built: DRC, abutment, LVS and extraction with the kit's decks, LEF, Liberty and the specification rows. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. The library is not released while that list holds a row.

## 4 Tools

The project uses the tools below, each where the machine has it. The kit is IHP SG13G2 under $PDK_ROOT (default /opt/pdk).

| Tool | Used for |
|---|---|
| signoff | sign-off (section 3) |
| KLayout Python module (klayout.db) | stick compiler, LEF writer |
| ngspice | characteriser, bench runner, oxide threshold test |
| OpenSTA (sta) and Yosys | tests that read the Liberty files |
| OpenROAD | the central block's placement and routing, and the pin-access study |
| Hdl21 7.0.0 and ihp-hdl21 7.0.0 | schematics, in their own environment .venv/hdl21 |
| pytest 9.2.0 | tests, in .venv/tools beside the system's klayout module |
| Magic, Netgen, KLayout, ngspice | through signoff |

The CDL netlister of vlsirtools 7.0.0 raises NotImplementedError, so idulc/cdl.py writes each CDL from the elaborated Hdl21 module in the form of the kit's own CDL.

## 5 Repository

The tree holds the sources, the generators and the committed views listed below. GDS, extraction and simulation output stay in build/ and are never committed.

| Path | Contents |
|---|---|
| idulc/ | invariant, rule and cell tables, stick compiler, CDL and LEF writers, characteriser, Liberty, Verilog and datasheet writers, bench runner, pin-access and oxide rule checks |
| cells/CELL/ | schematic (Hdl21 module) and stick diagram of each cell |
| benches/ | SPICE benches of the specification rows, run by signoff and by the bench runner |
| blocks/central/ | the central block's netlist, OpenROAD flow, track include writer and layout merge |
| studies/ | studies, such as the comparison of the pin-access check with OpenROAD |
| lef/, cdl/, lib/, verilog/ | committed views, generated, rebuilt and compared in every sign-off run |
| signoff/ | signoff configurations, the locked specification and the pending list |
| doc/ | library description, design review and the datasheets of doc/datasheets/ |
| tests/ | unit tests with their inputs in tests/cases/, tests of what the build wrote in tests/built/, fault patches in tests/faults/ |
| .ci/run | continuous integration |
