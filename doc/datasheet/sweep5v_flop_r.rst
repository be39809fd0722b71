.. Written by python3 -m sweepflop.datasheet; change the generator, not this file.

sweep5v_flop_r datasheet
========================

1. Design
---------

sweep5v_flop_r is a 5 V static D flip-flop slice of circuit R, the conventional master-slave flip-flop that is the library's reference. It captures D on the falling edge of CLK_N, and one 15.36 x 7.20 um slice drives one scan electrode of a display row. The slice has 18 transistors, each a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, and its schematic cells/flop_r.cdl gives L = 0.50 um for every device. As 2 um context, Table 1 of the study gives 18 transistors and a maximum operating frequency of 500 MHz for this circuit.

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
     - 8.74
   * - CLK_N
     - input
     - clock, acting on its falling edge
     - 11.45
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

VPWR's supply range is that of the CI corners, which run at 25 and 100 C. Its temperature range reaches -40 C through the Liberty that make corners writes at ff_n40C_5v50 and ff_n40C_3v60. make cold runs no row of sweep5v_flop_r at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00, the cold or slow corners at 3.0 to 3.3 V.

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
     - 0.803
     - 0.497
     - 0.116 (D falling)
     - 0.025 (D rising)
     - 5.196
   * - ss_100C_4v50
     - 0.100
     - 1.069
     - 0.657
     - 0.146 (D falling)
     - 0.025 (D rising)
     - 7.178
   * - tt_025C_3v30
     - 0.100
     - 1.182
     - 0.673
     - 0.161 (D falling)
     - 0.020 (D rising)
     - 16.432
   * - ss_100C_3v00
     - 0.100
     - 1.654
     - 0.938
     - 0.222 (D falling)
     - 0.020 (D rising)
     - 22.050

4. The study's figures
----------------------

The table gives every figure of architecture Section 7 at each CI corner, with the study's figure beside it as 2 um context at 5 V. The Run column names the run that made each row. deadband slice_r is the nominal run of each corner in build/deadband/nominal/spec/slice_r/CORNER, as build/deadband/figures.json records it, written by python3 -m sweepflop.deadband --samples 4 --out build/deadband --signoff-out build/signoff/sweep5v --gather --json build/deadband/figures.json --rst build/deadband/figures.rst. signoff edges_r is the edges bench's build/signoff/sweep5v/spec/edges_r/CORNER/post.log, and signoff energy_r and signoff area are rows of build/signoff/sweep5v/spec/values.csv, all from signoff run signoff/sweep5v.toml. The worst-case dead band is the least quasi-static dead band over every corner and mismatch sample of the dead band runs. Its spread over 200 mismatch samples at each typical corner is in doc/montecarlo_figures.rst, written by make montecarlo.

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
     - deadband slice_r
     - 2.18
     - 2.07
     - 1.55
     - 1.52
     - 2.70
   * - Master level, D falling (V)
     - deadband slice_r
     - 1.87
     - 1.76
     - 1.38
     - 1.34
     - 2.80
   * - Slave level, Q rising (V)
     - deadband slice_r
     - 1.66
     - 1.47
     - 1.06
     - 0.92
     - 2.06
   * - Slave level, Q falling (V)
     - deadband slice_r
     - 2.03
     - 2.00
     - 1.19
     - 1.06
     - 2.13
   * - Dead band, 25 ns edges (V)
     - deadband slice_r
     - -0.16
     - -0.25
     - 0.19
     - 0.28
     - 0.57 (a)
   * - Quasi-static dead band (V)
     - deadband slice_r
     - -0.24
     - -0.25
     - -0.13
     - -0.14
     - not given
   * - Agreement (share of VPWR)
     - deadband slice_r
     - 0.017
     - 0.001
     - 0.098
     - 0.141
     - not given
   * - Longest tolerated edge, 10 kHz, 0.1 pF on Q (ns)
     - signoff edges_r
     - 15.0
     - 17.7
     - 41.2
     - 57.8
     - 0.15 us
   * - Longest tolerated edge, 1 MHz, 0.1 pF on Q (ns)
     - signoff edges_r
     - 15.2
     - 18.4
     - 40.0
     - 59.0
     - 90 (b)
   * - Longest tolerated edge, 100 MHz, 0.1 pF on Q (ns)
     - signoff edges_r
     - no limit (5.00 ns shifts)
     - no limit (5.00 ns shifts)
     - no limit (5.00 ns shifts)
     - no limit (5.00 ns shifts)
     - no limit
   * - Energy per cycle, D toggling (pJ)
     - signoff energy_r
     - 2.71
     - 1.96
     - 0.942
     - 0.745
     - not given
   * - Energy per cycle, D constant (pJ)
     - signoff energy_r
     - 0.498
     - 0.306
     - 0.134
     - 0.0955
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
     - -0.26 at tt_025C_5v00, sample 4
     - not given

Note (a). The study's dead band by the plan's definition, from the levels of its Table 1 (R 2.70 - 2.13 V, I 4.06 - 1.00 V, II 4.50 - 0.30 V). The study's own text gives 0.53 V for R beside the same pair and 3.36 V for I from 4.06 - 0.70 V, which pairs the master's D-rising level with the slave's Q-falling one.

Note (b). Table 1 of the study prints 90 for R at 1 MHz in a column headed in us, which is longer than the 0.5 us half period. It is shown as printed.

An edge that shifts every bit at half the period means no limit. The edges are in ns, the study's in us. The edges benches run the chain with 0.1 pF on each Q, one electrode, and a lighter load tolerates shorter edges.

The edges benches noted these outcomes of their searches, in build/signoff/sweep5v/spec/edges_r/CORNER/post.log.

- tt_025C_5v00, 10 kHz: the finer integrator agrees: 0 bits lost at 14.953 ns and 6 at 17.708 ns
- tt_025C_5v00, 1 MHz: the finer integrator agrees: 0 bits lost at 15.163 ns and 12 at 18.414 ns
- tt_025C_5v00, 100 MHz: shifts every bit at 5 ns with the step halved too
- ss_100C_4v50, 10 kHz: the finer integrator agrees: 0 bits lost at 17.708 ns and 6 at 20.969 ns
- ss_100C_4v50, 1 MHz: the finer integrator agrees: 0 bits lost at 18.414 ns and 6 at 22.361 ns
- ss_100C_4v50, 100 MHz: shifts every bit at 5 ns with the step halved too
- tt_025C_3v30, 10 kHz: the finer integrator agrees: 0 bits lost at 41.235 ns and 12 at 48.831 ns
- tt_025C_3v30, 1 MHz: the finer integrator agrees: 0 bits lost at 40.042 ns and 12 at 48.625 ns
- tt_025C_3v30, 100 MHz: shifts every bit at 5 ns with the step halved too
- ss_100C_3v00, 10 kHz: the finer integrator agrees: 0 bits lost at 57.825 ns and 6 at 68.475 ns
- ss_100C_3v00, 1 MHz: the finer integrator agrees: 0 bits lost at 59.047 ns and 12 at 71.704 ns
- ss_100C_3v00, 100 MHz: shifts every bit at 5 ns with the step halved too

5. Plots
--------

The plots are in the PDF only, build/datasheet/sweep5v_flop_r.pdf. They show each stage's output against the clock level on the 25 ns edges of the nominal tt_025C_5v00 run (build/deadband/nominal/spec/slice_r/tt_025C_5v00/levels_25ns.txt), the longest tolerated edge with 0.1 pF on each Q against clock frequency at each corner for R, I and II, and the slice's layout drawn from build/gds/sweep5v_flop_r.gds.
