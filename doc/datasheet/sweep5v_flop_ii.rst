.. Written by python3 -m sweepflop.datasheet; change the generator, not this file.

sweep5v_flop_ii datasheet
=========================

1. Design
---------

sweep5v_flop_ii is a 5 V static D flip-flop slice of circuit II of the study, at the study's sizing with long keepers N1 and N3 and a wider N3, which let its NMOS pass pairs write a high level at 3 V with cold slow transistors and keep the study sizing's slow clock edges at 5 V. It captures D on the falling edge of CLK_N, and one 15.36 x 7.20 um slice drives one scan electrode of a display row. The slice has 16 transistors, each a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, and its schematic cells/flop_ii.cdl gives L = 0.50 um except XN1 and XN3 at 1.46 um. As 2 um context, Table 1 of the study gives 16 transistors and a maximum operating frequency of 200 MHz for this circuit.

The numbers come from the working tree at commit 88c6bfd-dirty.

2. Pins
-------

The table gives the pins in port order, with the pin capacitance of D and CLK_N from the Liberty of tt_025C_5v00, build/lib/sweep5v__tt_025C_5v00.lib, written by make liberty (python3 -m sweepflop.characterise).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Capacitance (fF)
   * - D
     - input
     - data, captured on the falling CLK_N edge
     - 10.61
   * - CLK_N
     - input
     - clock, acting on its falling edge
     - 10.66
   * - Q
     - output
     - flip-flop output to one scan electrode
     - load up to 150.00
   * - VPWR
     - power
     - supply, 3.00 to 5.00 V, -40 to 100 C
     - supply
   * - VGND
     - ground
     - ground
     - supply

VPWR's supply range is that of the CI corners, which run at 25 and 100 C. Its temperature range reaches -40 C through the Liberty that make corners writes at ff_n40C_5v50 and ff_n40C_3v60. make cold runs its rows shift_ii and retention_ii at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00, the cold or slow corners at 3.0 to 3.3 V (signoff/sweep5v_cold.toml).

3. Timing
---------

The table gives the Liberty figures of each CI corner from build/lib/sweep5v__CORNER.lib, written by make liberty (python3 -m sweepflop.characterise). Clock-to-Q is read at the first CLK_N slew and 0.1 pF on Q. Setup and hold are read at the first CLK_N slew and the first D slew, and each gives the larger of its D rising and D falling constraints with the edge that sets it. Their Liberty tables have D's slew as a second axis. max_transition comes from a chain of three slices at 10 MHz that shifts every bit with 0.005 pF and with 0.15 pF on each Q, the ends of the tables' load range. The search runs straight CLK_N ramps only, so max_transition is the 20 to 80% time of a straight ramp. Characterisation of the sweep5v slices, Section 3.2, gives one-off runs of an RC-shaped edge of the same 20 to 80% time.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK_N slew (ns)
     - Clock-to-Q, Q rising (ns)
     - Clock-to-Q, Q falling (ns)
     - Setup, larger edge (ns)
     - Hold, larger edge (ns)
     - max_transition, CLK_N (ns)
   * - tt_025C_5v00
     - 0.100
     - 0.984
     - 1.244
     - 0.161 (D rising)
     - -0.086 (D falling)
     - 18.084
   * - ss_100C_4v50
     - 0.100
     - 1.329
     - 1.790
     - 0.222 (D rising)
     - -0.101 (D falling)
     - 22.050
   * - tt_025C_3v30
     - 0.100
     - 1.438
     - 2.516
     - 0.298 (D rising)
     - -0.091 (D rising)
     - 22.050
   * - ss_100C_3v00
     - 0.100
     - 2.042
     - 4.464
     - 0.505 (D rising)
     - -0.136 (D falling)
     - 22.050

4. The study's figures
----------------------

The table gives every figure of architecture Section 7 at each CI corner, with the study's figure beside it as 2 um context at 5 V. The Run column names the run that made each row. deadband slice_ii is the nominal run of each corner in build/deadband/nominal/spec/slice_ii/CORNER, as build/deadband/figures.json records it, written by python3 -m sweepflop.deadband --samples 4 --out build/deadband --signoff-out build/signoff/sweep5v --gather --json build/deadband/figures.json --rst build/deadband/figures.rst. signoff edges_ii is the edges bench's build/signoff/sweep5v/spec/edges_ii/CORNER/post.log, and signoff energy_ii and signoff area are rows of build/signoff/sweep5v/spec/values.csv, all from signoff run signoff/sweep5v.toml. The worst-case dead band is the least quasi-static dead band over every corner and mismatch sample of the dead band runs. make montecarlo has not been run on this cell since it was drawn, so doc/montecarlo_figures.rst does not give its spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Study, 2 um
   * - Master level, D rising (V)
     - deadband slice_ii
     - 3.63
     - 3.41
     - 2.81
     - 2.70
     - 4.50
   * - Master level, D falling (V)
     - deadband slice_ii
     - 1.93
     - 1.86
     - 1.56
     - 1.51
     - 4.76
   * - Slave level, Q rising (V)
     - deadband slice_ii
     - 1.57
     - 1.37
     - 0.99
     - 0.84
     - 0.30
   * - Slave level, Q falling (V)
     - deadband slice_ii
     - 1.30
     - 1.08
     - 0.72
     - 0.44
     - 0.00
   * - Dead band, 25 ns edges (V)
     - deadband slice_ii
     - 0.36
     - 0.49
     - 0.57
     - 0.67
     - 4.20 (a)
   * - Quasi-static dead band (V)
     - deadband slice_ii
     - failed
     - failed
     - failed
     - failed
     - not given
   * - Agreement (share of VPWR)
     - deadband slice_ii
     - failed
     - failed
     - failed
     - failed
     - not given
   * - Longest tolerated edge, 10 kHz, 0.1 pF on Q (ns)
     - signoff edges_ii
     - 159
     - 617
     - 2824 to 3344 †
     - 10919 to 12930 †
     - no limit
   * - Longest tolerated edge, 1 MHz, 0.1 pF on Q (ns)
     - signoff edges_ii
     - 156
     - no limit (500 ns shifts)
     - no limit (500 ns shifts)
     - no limit (500 ns shifts)
     - no limit
   * - Longest tolerated edge, 100 MHz, 0.1 pF on Q (ns)
     - signoff edges_ii
     - no limit (5.00 ns shifts)
     - no limit (5.00 ns shifts)
     - no limit (5.00 ns shifts)
     - 2.24
     - no limit
   * - Energy per cycle, D toggling (pJ)
     - signoff energy_ii
     - 3.34
     - 2.50
     - 1.33
     - 1.10
     - not given
   * - Energy per cycle, D constant (pJ)
     - signoff energy_ii
     - 0.497
     - 0.307
     - 0.134
     - 0.0964
     - not given

The next table gives the figures that are one number for the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Value
     - Study, 2 um
   * - Area (um2)
     - signoff area
     - 110.59
     - not given
   * - Worst-case dead band, every corner and sample (V)
     - deadband, all runs
     - failed at tt_025C_5v00, nominal
     - not given

Note (a). The study's dead band by the plan's definition, from the levels of its Table 1 (R 2.70 - 2.13 V, I 4.06 - 1.00 V, II 4.50 - 0.30 V). The study's own text gives 0.53 V for R beside the same pair and 3.36 V for I from 4.06 - 0.70 V, which pairs the master's D-rising level with the slave's Q-falling one.

An edge that shifts every bit at half the period means no limit. The edges are in ns, the study's in us. The edges benches run the chain with 0.1 pF on each Q, one electrode, and a lighter load tolerates shorter edges.

† marks an edge on which the finer integrator disagreed. A limit then lies between the two ramps shown, and an edge of no limit lost bits when run again with the step halved.

A failed level is a stage that crossed mid-supply twice, never switched or had not settled at 2.5 ms, and it fails the agreement row.

The nominal runs reported these failed level measurements.

- tt_025C_5v00, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 1.202 V against 0.02 V
- ss_100C_4v50, quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 0.124 V against 0.02 V
- tt_025C_3v30, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_low moved 0.173 V against 0.02 V
- ss_100C_3v00, quasi-static levels: v(x1.m) in levels_2500us.txt crosses mid-supply 4 times between 7500700.0 and 12501200.0 ns

The edges benches noted these outcomes of their searches, in build/signoff/sweep5v/spec/edges_ii/CORNER/post.log.

- tt_025C_5v00, 10 kHz: the finer integrator agrees: 0 bits lost at 159.456 ns and 6 at 188.827 ns
- tt_025C_5v00, 1 MHz: the finer integrator agrees: 0 bits lost at 155.924 ns and 6 at 189.346 ns
- tt_025C_5v00, 100 MHz: shifts every bit at 5 ns with the step halved too
- ss_100C_4v50, 10 kHz: the finer integrator agrees: 0 bits lost at 616.614 ns and 6 at 730.188 ns
- ss_100C_4v50, 1 MHz: shifts every bit at 500 ns with the step halved too
- ss_100C_4v50, 100 MHz: shifts every bit at 5 ns with the step halved too
- tt_025C_3v30, 10 kHz: the finer integrator disagrees: 0 bits lost at 2823.619 ns (bisection 0) and 0 at 3343.701 ns (bisection 3), so the limit lies between the two and is taken from the lower
- tt_025C_3v30, 1 MHz: shifts every bit at 500 ns with the step halved too
- tt_025C_3v30, 100 MHz: shifts every bit at 5 ns with the step halved too
- ss_100C_3v00, 10 kHz: the finer integrator disagrees: 0 bits lost at 10918.861 ns (bisection 0) and 0 at 12930.007 ns (bisection 2), so the limit lies between the two and is taken from the lower
- ss_100C_3v00, 1 MHz: shifts every bit at 500 ns with the step halved too
- ss_100C_3v00, 100 MHz: the finer integrator agrees: 0 bits lost at 2.236 ns and 16 at 2.734 ns

The dead band runs found these binding misses, each held in signoff/pending.

- agreement_ii at tt_025C_5v00, nominal, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_5v00, sample 1, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_5v00, sample 2, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_5v00, sample 3, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_5v00, sample 4, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at ss_100C_4v50, nominal, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_3v30, nominal, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_3v30, sample 1, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_3v30, sample 2, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_3v30, sample 3, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at tt_025C_3v30, sample 4, 3.0, held by sweep5v:spec:agreement_ii
- agreement_ii at ss_100C_3v00, nominal, 3.0, held by sweep5v:spec:agreement_ii

5. Plots
--------

The plots are in the PDF only, build/datasheet/sweep5v_flop_ii.pdf. They show each stage's output against the clock level on the 25 ns edges of the nominal tt_025C_5v00 run (build/deadband/nominal/spec/slice_ii/tt_025C_5v00/levels_25ns.txt), the longest tolerated edge with 0.1 pF on each Q against clock frequency at each corner for R, I and II, and the slice's layout drawn from build/gds/sweep5v_flop_ii.gds.
