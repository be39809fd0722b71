# sweep-flop

## 1. Design

sweep-flop is a library of 5 V static D flip-flop slices for SKY130, drawn on the kit's 5 V devices in sky130A. Each slice holds one flip-flop and drives one display scan electrode. Slices are 15.36 um wide, which is the electrode pitch, and they abut their neighbours so that a row of slices forms a shift register. Every flip-flop captures D on the falling edge of CLK_N.

The project places and routes each slice with its own CP-SAT models, draws it with its own Python generator in one fixed frame, and checks it with the `signoff` command. The plan of record is the sweep-flop architecture, whose Section 12 gives the build order.

## 2. Cells

The library now builds the following cells.

| Cell | Content |
|------|---------|
| sweep5v_flop_r | circuit R, the conventional master-slave flip-flop, with the seed sizing |
| sweep5v_flop_i | circuit I of the study, reading i_a at its least-change seed, with all four keepers 2.42 um long and its Q pull-down XN4 0.42 um wide and 1.46 um long |
| sweep5v_flop_ii | circuit II of the study, reading ii_one with one clock inverter per slice, at the study's sizing with its keepers N1 and N3 1.46 um long and N3 0.63 um wide |
| sweep5v_shift3_r | three sweep5v_flop_r slices abutted into a shift register |
| sweep5v_shift3_i | three sweep5v_flop_i slices abutted into a shift register |
| sweep5v_shift3_ii | three sweep5v_flop_ii slices abutted into a shift register |
| sweep5v_shift3_rir | sweep5v_flop_r, sweep5v_flop_i and sweep5v_flop_r abutted, for the seams between the circuits |
| sweep5v_shift3_r_ii_i | sweep5v_flop_r, sweep5v_flop_ii and sweep5v_flop_i abutted, for the seams of II with the other circuits |

Every slice is 15.36 um by 7.20 um, drawn in the one frame of doc/frame.rst. The CP-SAT placer and router give each slice its column order and track plan, and doc/layout.rst describes the flow and its results. Every slice has Liberty at the four CI corners in lib/, one file per corner named as the kit names its libraries (for example lib/sweep5v__tt_025C_5v00.lib), and a Verilog model each with specify timing in verilog/. doc/characterisation.rst describes how they were made and gives their figures. The arrays have functional Verilog models and no Liberty.

The study's question is whether circuits I and II tolerate slow clock edges better than R. The edges benches answer it with 0.1 pF on each Q, one electrode. In SKY130 circuit I does not: at 10 kHz and 1 MHz its chain loses bits from shorter clock edges than R's at every CI corner, 0.60 to 0.84 of R's, and at 100 MHz it shifts as R does only at tt_025C_5v00. Circuit II does: at 10 kHz and 1 MHz its chain shifts edges at least ten times longer than R's at every CI corner, and at least 3.3 times longer with 0.005 pF at tt_025C_5v00 (doc/study.rst, Section 5.1). At 10 MHz, with 0.005 pF or 0.15 pF on each Q, it shifts every bit at the longest ramp tried, 49 ns, at three CI corners, and up to 40.19 ns at tt_025C_5v00, where R's shifts up to 11.55 ns. The table below sets the three slices beside the study's Table 1 at tt_025C_5v00, the study's 5 V condition, and names the run behind each figure. The study's figures come from a 2 um process and are context only. doc/study.rst gives every corner, the methods and the causes, and doc/datasheet/ holds one datasheet per slice.

| Figure at tt_025C_5v00 | sweep5v_flop_r | R in the study | sweep5v_flop_i | I in the study | sweep5v_flop_ii | II in the study | Run |
|--------|----------------|----------------|----------------|----------------|-----------------|-----------------|-----|
| Master level, D rising / falling (V) | 2.18 / 1.87 | 2.70 / 2.80 | 3.55 / 1.33 | 4.06 / 4.73 | 3.63 / 1.93 | 4.5 / 4.76 | `make deadband`, nominal runs |
| Slave level, Q rising / falling (V) | 1.66 / 2.03 | 2.06 / 2.13 | 0.69 / 1.95 | 1.00 / 0.70 | 1.57 / 1.30 | 0.3 / 0 | `make deadband`, nominal runs |
| Dead band at 25 ns edges (V) | -0.16 | 0.57 from Table 1 | -0.61 | 3.06 from Table 1 | 0.36 | 4.20 from Table 1 | `make deadband`, nominal runs |
| Worst-case quasi-static dead band (V) | -0.26 | not given | failed, the levels never settle | not given | failed, the levels never settle | not given | `make deadband`, 12 runs a slice |
| Longest tolerated edge at 10 kHz, 0.1 pF on each Q | 14.95 ns | 0.15 us | 9.00 ns | 1.5 us | 159.46 ns | no limit | `make check`, edges benches of signoff's spec check |
| Longest tolerated edge at 1 MHz, 0.1 pF on each Q | 15.16 ns | "90", as printed | 10.28 ns | no limit | 155.92 ns | no limit | `make check`, edges benches of signoff's spec check |
| Longest tolerated edge at 100 MHz, 0.1 pF on each Q | no limit, 5 ns shifts | no limit | no limit, 5 ns shifts | no limit | no limit, 5 ns shifts | no limit | `make check`, edges benches of signoff's spec check |
| Energy per 10 MHz cycle, D toggling / D low (pJ) | 2.712 / 0.498 | not given | 2.899 / 0.00003 | not given | 3.335 / 0.497 | not given | `make check`, energy benches of signoff's spec check |
| Area (um2) | 110.59 | not given | 110.59 | not given | 110.59 | not given | the slices' LEF |

Every figure of the table comes from `make check` on the 8-core machine on the working tree of the change that lengthened II's keepers N1 and N3. Each edge figure is the lower edge of a bracket whose upper edge, about 1.2 times longer, lost bits. The reruns on a finer integrator agreed at every bracket of the table. A lighter load than the edges benches' 0.1 pF tolerates shorter edges. II's 25 ns dead band is positive where R's and I's are negative, but like I its quasi-static levels never settle, so both miss the agreement row. I's Q falls slowly through its narrow XN4, and I draws 7% more energy than R per toggling cycle. Having no clock inverter, I draws 32 aJ a cycle from VPWR with D held low. II's clock inverter draws 0.497 pJ a cycle with D held low, as much as R's.

A second table sets the three slices' Liberty figures side by side at each CI corner, at the 0.1 ns CLK_N slew. It repeats the comparison table of doc/characterisation_figures.rst, which `make liberty` and `make lib` wrote from the characteriser's runs on the extracted netlists on the 8-core machine, and the areas are those of the slices' LEF. I's Q rises in 2.0 times R's clock-to-Q and falls in 5.8 times R's at tt_025C_5v00, and in 3.7 and 6.2 times at tt_025C_3v30, and its max_transition is 0.26 to 0.31 of R's at each corner. Each max_transition comes from the chain with 0.005 pF and with 0.15 pF on each Q, the ends of the Liberty's load range, and the lighter load binds at every corner. II's Q rises 1.2 times slower than R's and falls 2.5 times slower at tt_025C_5v00 and 4.8 times slower at ss_100C_3v00. II's max_transition is the search's top, 22.050 ns, at three corners and 18.084 ns at tt_025C_5v00, where one of the four mismatch samples loses bits at the check's ramp with 0.005 pF, a miss that stands in signoff/pending. doc/characterisation.rst, Section 4, gives the causes.

| Figure | Corner | sweep5v_flop_r | sweep5v_flop_i | sweep5v_flop_ii |
|--------|--------|--------|--------|--------|
| Area (um2) | every corner | 110.59 | 110.59 | 110.59 |
| Clock-to-Q at 0.1 pF, Q rising / falling (ns) | tt_025C_5v00 | 0.803 / 0.497 | 1.631 / 2.862 | 0.984 / 1.244 |
| Setup, the greater of D rising and falling (ns) | tt_025C_5v00 | 0.116 | 0.212 | 0.161 |
| Hold, the greater of D rising and falling (ns) | tt_025C_5v00 | 0.025 | -0.076 | -0.086 |
| Pin capacitance of D, rising / falling (fF) | tt_025C_5v00 | 8.75 / 8.74 | 9.42 / 11.01 | 9.71 / 11.52 |
| Pin capacitance of CLK_N, rising / falling (fF) | tt_025C_5v00 | 11.45 / 11.45 | 10.42 / 10.85 | 10.50 / 10.83 |
| max_transition on CLK_N (ns) | tt_025C_5v00 | 5.196 | 1.560 | 18.084 |
| Internal energy of a Q rise / fall at 0.1 pF (fJ) | tt_025C_5v00 | 701.1 / 614.9 | 685.7 / 1412.8 | 1113.2 / 1288.6 |
| Clock-to-Q at 0.1 pF, Q rising / falling (ns) | ss_100C_4v50 | 1.069 / 0.657 | 2.307 / 4.198 | 1.329 / 1.790 |
| Setup, the greater of D rising and falling (ns) | ss_100C_4v50 | 0.146 | 0.298 | 0.222 |
| Hold, the greater of D rising and falling (ns) | ss_100C_4v50 | 0.025 | -0.086 | -0.101 |
| Pin capacitance of D, rising / falling (fF) | ss_100C_4v50 | 8.79 / 8.78 | 9.19 / 11.02 | 9.47 / 11.49 |
| Pin capacitance of CLK_N, rising / falling (fF) | ss_100C_4v50 | 11.35 / 11.33 | 10.31 / 10.75 | 10.41 / 10.73 |
| max_transition on CLK_N (ns) | ss_100C_4v50 | 7.178 | 2.221 | 22.050 |
| Internal energy of a Q rise / fall at 0.1 pF (fJ) | ss_100C_4v50 | 548.1 / 487.5 | 544.5 / 1058.5 | 891.6 / 1026.1 |
| Clock-to-Q at 0.1 pF, Q rising / falling (ns) | tt_025C_3v30 | 1.182 / 0.673 | 4.339 / 4.194 | 1.438 / 2.516 |
| Setup, the greater of D rising and falling (ns) | tt_025C_3v30 | 0.161 | 0.383 | 0.298 |
| Hold, the greater of D rising and falling (ns) | tt_025C_3v30 | 0.020 | -0.091 | -0.091 |
| Pin capacitance of D, rising / falling (fF) | tt_025C_3v30 | 8.66 / 8.63 | 8.95 / 10.83 | 9.53 / 11.29 |
| Pin capacitance of CLK_N, rising / falling (fF) | tt_025C_3v30 | 11.36 / 11.35 | 10.42 / 10.80 | 10.43 / 10.76 |
| max_transition on CLK_N (ns) | tt_025C_3v30 | 16.432 | 4.204 | 22.050 |
| Internal energy of a Q rise / fall at 0.1 pF (fJ) | tt_025C_3v30 | 266.8 / 249.7 | 347.2 / 550.0 | 467.3 / 674.8 |
| Clock-to-Q at 0.1 pF, Q rising / falling (ns) | ss_100C_3v00 | 1.654 / 0.938 | 6.276 / 6.483 | 2.042 / 4.464 |
| Setup, the greater of D rising and falling (ns) | ss_100C_3v00 | 0.222 | 0.661 | 0.505 |
| Hold, the greater of D rising and falling (ns) | ss_100C_3v00 | 0.020 | -0.111 | -0.136 |
| Pin capacitance of D, rising / falling (fF) | ss_100C_3v00 | 8.69 / 8.70 | 8.85 / 10.88 | 9.48 / 11.31 |
| Pin capacitance of CLK_N, rising / falling (fF) | ss_100C_3v00 | 11.25 / 11.22 | 10.31 / 10.69 | 10.33 / 10.67 |
| max_transition on CLK_N (ns) | ss_100C_3v00 | 22.050 | 6.517 | 22.050 |
| Internal energy of a Q rise / fall at 0.1 pF (fJ) | ss_100C_3v00 | 218.0 / 205.9 | 278.4 / 427.3 | 385.7 / 624.1 |

The flip-flop slice has these ports, in the order of its schematic.

| Port | Direction | Function |
|------|-----------|----------|
| D | input | data, captured on the falling edge of CLK_N |
| CLK_N | input | clock, with the master transparent while it is high and the slave while it is low |
| Q | output | data out, to the electrode and to the next slice's D |
| VPWR | supply | rail of 3.0 to 5.0 V, at -40 to 100 C |
| VGND | ground | ground rail |

The supply range is that of the CI corners, which run at 25 and 100 C. The temperature range reaches -40 C through the Liberty that `make corners` writes at ff_n40C_5v50 and ff_n40C_3v60, and `make cold` runs the chain and retention rows of I and II at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00, the cold or slow corners at 3.0 to 3.3 V. It runs no row of R.

The three-slice array has the ports D, CLK_N, OUT[0], OUT[1], OUT[2], VPWR and VGND, where OUT[n] is the Q of slice n.

The chosen sizings and the 16-slice macros come in later steps of the plan. Until they are built they stand as open items (Section 6).

## 3. Building and checking

Two commands serve a fresh machine. Each of them first runs the `deps` target, which installs the Python packages pinned in requirements.txt with `python3 -m pip install -r requirements.txt`.

| Command | Result |
|---------|--------|
| `make` | builds the library: the placer's column order in build/place/, the router's track plan in build/route/, GDS with klayout.db in build/gds/, Magic views in build/mag/, LEF in build/lef/, the extracted netlist in build/extracted/, Liberty in build/lib/, Verilog in build/verilog/ and the generated documents |
| `make check` | runs the unit tests, rebuilds every cell from source, extracts and characterises R, I and II, then starts `signoff run signoff/sweep5v.toml` in full and, beside it, runs the tests of the built Liberty, the second simulations of the bench figures, the slice bench runs of R, I and II that signoff does not make and the chains of I and II at three cold or slow 3 V corners. After the signoff run it gathers the dead band figures from both, draws the datasheets, runs the tests of the study's figures, then prints the wall and CPU time of each stage and signoff/pending |

More targets renew committed views and serve the study of the circuits. CI runs only those that say so.

| Command | Result |
|---------|--------|
| `make lef` | copies the LEF just built into lef/ |
| `make lib` | copies the Liberty and Verilog just built into lib/ and verilog/, and the characterisation tables into doc/characterisation_figures.rst |
| `make corners` | characterises R, I and II at ff_n40C_5v50, ff_n40C_3v60, sf_025C_5v00 and fs_025C_5v00 into build/lib_other/, and checks that Liberty with `signoff run signoff/sweep5v_corners.toml --only liberty,arcs` |
| `make benches` | writes the bench decks in benches/: the slice decks from sweepflop/bench.py, the energy decks from sweepflop/energy.py and the edges decks from sweepflop/edges.py |
| `make cold` | runs the chain and retention rows of sweep5v_flop_i and sweep5v_flop_ii at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00 with `signoff run signoff/sweep5v_cold.toml --only spec` (CI runs it beside the signoff run) |
| `make deadband-runs` | runs the slice benches of R, I and II with `signoff sim` at every CI corner and in 4 mismatch samples at tt_025C_3v30, the runs that signoff's spec check does not make (CI runs it beside the signoff run) |
| `make deadband` | reads those runs and signoff's runs of the 4 samples at tt_025C_5v00, judges the binding rows in every run and writes the worst-case dead band to build/deadband/ (CI runs it after the signoff run) |
| `make steps` | runs both ramps of each chain search's bracket at a fiftieth and at a thousandth of the period and writes the comparison that sets each search's time step (doc/study.rst), and with `STEP_CELLS=CELL` runs that cell alone and keeps the other cells' rows |
| `make datasheets` | draws build/datasheet/sweep5v_flop_r.pdf, sweep5v_flop_i.pdf and sweep5v_flop_ii.pdf, one page each, and writes doc/datasheet/CELL.rst, from the Liberty, the GDS, `make deadband` and the last signoff run (CI runs it) |
| `make montecarlo` | runs the slice benches of R, I and II in 200 mismatch samples at each typical corner and writes doc/montecarlo_figures.rst |
| `make readings` | runs every reading of circuits I and II at the study's sizing and circuit R at the four CI corners, with width sweeps of the chosen readings, and writes doc/readings_figures.rst |
| `make seeds` | runs the least-change search for the seeds of I and II over every reading (doc/readings.rst, Section 5), placing each candidate first, and writes its tables into doc/readings_figures.rst |

One bench runs on a schematic with `signoff sim signoff/sweep5v.toml slice_i --schematic`, and another reading is swapped in with `-D reading_i=readings/flop_i_b`.

The Verilog model's specify block comes from the Liberty of tt_025C_5v00. Its clock-to-Q rise and fall delays are the cell_rise and cell_fall entries at the smallest CLK_N transition, 0.1 ns, and the 0.1 pF load of one electrode. The Liberty's setup and hold tables run over both the CLK_N and the D transition, and the model's setup and hold are their entries at 0.1 ns on both axes, each the greater of rise_constraint and fall_constraint.

`make check` fails when the sign-off verdict is SIGNOFF FAIL or SIGNOFF ERROR. It passes on SIGNOFF OPEN, but only SIGNOFF PASS means the library is signed off.

CI runs .ci/run. The script installs the Debian packages and Python packages that the build uses, checks that every tool and the kit below are present, then runs `make check`, which prints the wall and CPU time of each of its stages. It fails when `make check` fails.

## 4. Tools

The build needs the tools below. The EDA tools and `signoff` belong to the machine image in /usr/local/bin and are not installed by the project.

| Tool | Use |
|------|-----|
| python3 3.11 | the placer and router, the generator, the characteriser, the datasheets and the tests, with klayout, ortools, pytest, liberty-parser, matplotlib and pypdf from requirements.txt |
| klayout | GDS writing through klayout.db, and the kit's KLayout DRC deck inside sign-off |
| magic | .mag views, LEF, extraction and Magic DRC |
| netgen | LVS |
| ngspice | simulation of the benches and characterisation, on the extracted netlists and on the schematics |
| sky130A | the process kit, under $PDK_ROOT |
| signoff | the project's sign-off |

The placer and router are CP-SAT models of OR-Tools 9.15 from PyPI. The Verilog generator reads Liberty with liberty-parser 0.0.29 from PyPI, a maintained parser of the format, and the tests read the built Liberty with it too. The datasheets are drawn with matplotlib 3.11, and their test reads the PDF with pypdf 7.4.

The last line that `signoff` prints is its verdict. SIGNOFF PASS is the only verdict that signs the library off. SIGNOFF OPEN means that every check that fails is listed in signoff/pending with its reason.

## 5. Repository layout

The repository is organised as follows. Built files go to build/ and are never committed.

| Folder | Content |
|--------|---------|
| cells/ | hand-written CDL schematics, one subcircuit per circuit, with the readings that were not chosen in cells/readings/ |
| sweepflop/ | the Python package with the slice frame, netlist reading, placer, router, generator, grid check, bench decks with their measurement, the readings study, the ngspice harness, the characteriser, the Liberty and Verilog writers, the edges and energy decks, the dead-band stage and the datasheets |
| lef/ | committed LEF views, compared by sign-off with the ones just built |
| lib/ | committed Liberty, one file per CI corner, compared by sign-off with the ones just built |
| doc/ | documentation, including the tables generated from the frame module and the readings study, the layout flow in doc/layout.rst, the study's figures in doc/study.rst and one datasheet per slice in doc/datasheet/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests with their cases and fixtures, tests of the built Liberty in tests/built/, second simulations of the bench figures in tests/simulation/, tests of the study's figures after sign-off in tests/study/ and planted faults in tests/faults/ |
| benches/ | the slice, edges and energy bench decks that signoff runs, and probes of single questions in benches/probes/ |
| verilog/ | Verilog models, one per cell: the slices' generated from their Liberty, the arrays' functional |
| magic/ | the Magic script that writes .mag and LEF |
| tools/ | small build helpers |

## 6. Open items

Everything that is not met yet has a row in signoff/pending, with its reason. This includes each cell, part and planted fault of the plan that is not built yet. `make check` prints the list at the end of every run.
