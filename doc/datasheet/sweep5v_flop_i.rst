.. Written by python3 -m sweepflop.datasheet; change the generator, not this file.

sweep5v_flop_i datasheet
========================

1. Design
---------

sweep5v_flop_i is a 5 V static D flip-flop slice of circuit I of the study, at its least-change seed. It captures D on the falling edge of CLK_N, and one 15.36 x 7.20 um slice drives one scan electrode of a display row. The slice has 14 transistors, each a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, and its schematic cells/flop_i.cdl gives L = 0.50 um except XN1, XP2, XN3 and XP4 at 2.42 um. As 2 um context, Table 1 of the study gives 14 transistors and a maximum operating frequency of 200 MHz for this circuit.

The numbers come from the working tree at commit b04d269-dirty.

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
     - 10.98
   * - CLK_N
     - input
     - clock, acting on its falling edge
     - 10.35
   * - Q
     - output
     - flip-flop output to one scan electrode
     - load up to 150.00
   * - VPWR
     - power
     - supply, 3.00 to 5.00 V
     - supply
   * - VGND
     - ground
     - ground
     - supply

3. Timing
---------

The table gives the Liberty figures of each CI corner from build/lib/sweep5v__CORNER.lib, written by make liberty (python3 -m sweepflop.characterise). Clock-to-Q is read at the first CLK_N slew and 0.1 pF on Q. Setup and hold are read at the first CLK_N slew, and each gives the larger of its D rising and D falling constraints with the edge that sets it.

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
     - 2.765
     - 0.646
     - 0.212 (D rising)
     - -0.045 (D rising)
     - 1.891
   * - ss_100C_4v50
     - 0.100
     - 3.773
     - 0.832
     - 0.303 (D rising)
     - -0.056 (D rising)
     - 2.882
   * - tt_025C_3v30
     - 0.100
     - 16.303
     - 0.892
     - 0.389 (D rising)
     - -0.040 (D rising)
     - 12.135
   * - ss_100C_3v00
     - 0.100
     - 15.791
     - 1.205
     - 0.686 (D rising)
     - -0.061 (D rising)
     - 17.753

4. The study's figures
----------------------

The table gives every figure of architecture Section 7 at each CI corner, with the study's figure beside it as 2 um context at 5 V. The Run column names the run that made each row. deadband slice_i is the nominal run of each corner in build/deadband/nominal/spec/slice_i/CORNER, as build/deadband/figures.json records it, written by python3 -m sweepflop.deadband --samples 4 --out build/deadband --signoff-out build/signoff/sweep5v --gather --json build/deadband/figures.json --rst build/deadband/figures.rst. signoff edges_i is the edges bench's build/signoff/sweep5v/spec/edges_i/CORNER/post.log, and signoff energy_i and signoff area are rows of build/signoff/sweep5v/spec/values.csv, all from signoff run signoff/sweep5v.toml. The worst-case dead band is the least quasi-static dead band over every corner and mismatch sample of the dead band runs. Its spread over 200 mismatch samples at each typical corner is in doc/montecarlo_figures.rst, written by make montecarlo.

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
     - deadband slice_i
     - 3.54
     - 3.34
     - 2.73
     - 2.64
     - 4.06
   * - Master level, D falling (V)
     - deadband slice_i
     - 1.33
     - 1.33
     - 1.20
     - 1.20
     - 4.73
   * - Slave level, Q rising (V)
     - deadband slice_i
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 1.00
   * - Slave level, Q falling (V)
     - deadband slice_i
     - 1.55
     - 1.60
     - 1.06
     - 0.96
     - 0.70
   * - Dead band, 25 ns edges (V)
     - deadband slice_i
     - -0.22
     - -0.27
     - 0.14
     - 0.24
     - 3.06 (a)
   * - Quasi-static dead band (V)
     - deadband slice_i
     - failed
     - failed
     - failed
     - failed
     - not given
   * - Agreement (share of VPWR)
     - deadband slice_i
     - failed
     - failed
     - failed
     - failed
     - not given
   * - Longest tolerated edge, 10 kHz (ns)
     - signoff edges_i
     - 4.58 to 5.42 †
     - 6.42
     - 24.8
     - 34.8
     - 1.5 us
   * - Longest tolerated edge, 1 MHz (ns)
     - signoff edges_i
     - 3.89
     - 5.74 to 6.97 †
     - 22.4
     - 40.0
     - no limit
   * - Longest tolerated edge, 100 MHz (ns)
     - signoff edges_i
     - 2.73
     - 1.83
     - fails at 1.00 ns
     - fails at 1.00 ns
     - no limit
   * - Energy per cycle, D toggling (pJ)
     - signoff energy_i
     - 3.30
     - 2.42
     - 2.16
     - 1.33
     - not given
   * - Energy per cycle, D constant (pJ)
     - signoff energy_i
     - 0.0000316
     - 0.0000989
     - 0.0000134
     - 0.0000437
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

An edge that shifts every bit at half the period means no limit. The edges are in ns, the study's in us.

† marks an edge on which the finer integrator disagreed. A limit then lies between the two ramps shown, and an edge of no limit lost bits when run again with the step halved.

A failed level is a stage that crossed mid-supply twice, never switched or had not settled at 2.5 ms, and it fails the agreement row.

The nominal runs reported these failed level measurements.

- tt_025C_5v00, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 2.414 V against 0.02 V
- ss_100C_4v50, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.230 V against 0.02 V
- tt_025C_3v30, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.071 V against 0.02 V
- ss_100C_3v00, quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.109 V against 0.02 V

The edges benches noted these outcomes of their searches, in build/signoff/sweep5v/spec/edges_i/CORNER/post.log.

- tt_025C_5v00, 10 kHz: the finer integrator disagrees: 0 bits lost at 4.579 ns (bisection 0) and 6 at 5.423 ns (bisection 12), so the limit lies between the two and is taken from the lower
- tt_025C_5v00, 1 MHz: the finer integrator agrees: 0 bits lost at 3.894 ns and 6 at 4.729 ns
- tt_025C_5v00, 100 MHz: the finer integrator agrees: 0 bits lost at 2.734 ns and 6 at 3.343 ns
- ss_100C_4v50, 10 kHz: the finer integrator agrees: 0 bits lost at 6.421 ns and 6 at 7.604 ns
- ss_100C_4v50, 1 MHz: the finer integrator disagrees: 0 bits lost at 5.742 ns (bisection 0) and 0 at 6.973 ns (bisection 3), so the limit lies between the two and is taken from the lower
- ss_100C_4v50, 100 MHz: the finer integrator agrees: 0 bits lost at 1.828 ns and 6 at 2.236 ns
- tt_025C_3v30, 10 kHz: the finer integrator agrees: 0 bits lost at 24.832 ns and 6 at 29.405 ns
- tt_025C_3v30, 1 MHz: the finer integrator agrees: 0 bits lost at 22.361 ns and 6 at 27.154 ns
- ss_100C_3v00, 10 kHz: the finer integrator agrees: 0 bits lost at 34.822 ns and 6 at 41.235 ns
- ss_100C_3v00, 1 MHz: the finer integrator agrees: 0 bits lost at 40.042 ns and 6 at 48.625 ns

The dead band runs found these binding misses, each held in signoff/pending.

- agreement_i at tt_025C_5v00, nominal, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_5v00, sample 1, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_5v00, sample 2, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_5v00, sample 3, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_5v00, sample 4, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at ss_100C_4v50, nominal, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_3v30, nominal, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_3v30, sample 1, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_3v30, sample 2, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_3v30, sample 3, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at tt_025C_3v30, sample 4, 3.0, held by sweep5v:spec:agreement_i
- agreement_i at ss_100C_3v00, nominal, 3.0, held by sweep5v:spec:agreement_i

5. Plots
--------

The plots are in the PDF only, build/datasheet/sweep5v_flop_i.pdf. They show each stage's output against the clock level on the 25 ns edges of the nominal tt_025C_5v00 run (build/deadband/nominal/spec/slice_i/tt_025C_5v00/levels_25ns.txt), the longest tolerated edge against clock frequency at each corner for R, I and II, and the slice's layout drawn from build/gds/sweep5v_flop_i.gds.
