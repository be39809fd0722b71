Readings of circuits I and II
=============================

1. Design
---------

The study, 'The Study on the Design of Static Flip-Flop Circuits for the Driving of Matrix Type Electrodes', describes circuits I and II in words in its Section IV, and the copy lacks the figures that draw them. Each circuit is therefore a reading of the text, kept as a CDL schematic that is derived from no layout, with the port order D CLK_N Q VPWR VGND and the seed sizing of the sweep-flop architecture, Section 2. Every device is an nfet or pfet_g5v0d10v5 with L = 0.5 um, keepers at 0.42 um, pass devices and feedback clock gates at 0.84 um and forward inverters at 1.68 um. All readings capture on the falling edge of CLK_N, with the master transparent while CLK_N is high.

The readings below were written and measured. The chosen reading of each circuit is the library's schematic, and the others are kept as study inputs.

.. list-table::
   :header-rows: 1
   :widths: 10 30 12 48

   * - Reading
     - Schematic
     - Transistors
     - Connections
   * - i_a
     - cells/flop_i.cdl (chosen)
     - 14
     - Reading A of the architecture. T1 and T2 pass D to MA and MB. P2 pulls MA up and N1 pulls MB down, both gated by the master output M, and P1 joins MA to MB while CLK_N is low. P3 (gate MA) and N2 (gate MB) drive M. The slave mirrors this with PMOS pass devices T3 and T4, keepers P4 on SA and N3 on SB gated by Q, the NMOS clock gate N5 and the forward pair P5 and N4.
   * - i_b
     - cells/readings/flop_i_b.cdl
     - 14
     - As i_a, with the keepers on the opposite nodes. P2 pulls MB up and N1 pulls MA down, and in the slave P4 pulls SB up and N3 pulls SA down.
   * - i_c
     - cells/readings/flop_i_c.cdl
     - 14
     - As i_a, with the feedback clock gate in series with the keeper. P1 lies between keeper P2 and MA, so MA is held high only while CLK_N is low, and nothing joins MA to MB. The slave has N5 between keeper N3 and SB. MB high, MA low, SA low and SB high are held by charge alone.
   * - ii_one
     - cells/readings/flop_ii_one.cdl
     - 16
     - The master of i_a twice. The slave copy is clocked by CKB from the slice's one clock inverter, so that both stages use NMOS pass devices and PMOS clock gates, as the study describes. This is the study's count of 16.
   * - ii_two
     - cells/flop_ii.cdl (chosen)
     - 18
     - As ii_one with one clock inverter per latch. The slave runs on CKB, the inverse of CLK_N, and the master on CKM, the inverse of CKB.
   * - r
     - cells/flop_r.cdl
     - 18
     - Circuit R, the reference, measured with the same bench.

2. Benches
----------

Each circuit has one bench deck, benches/slice_r.sp, benches/slice_i.sp and benches/slice_ii.sp, written by ``python3 -m sweepflop.bench write`` (``make benches``) and committed. A deck instantiates a chain of three slices by cell name, with 0.1 pF on each Q, feeds them from {vdd} and writes its waveforms into its run folder. Its post step, ``python3 -m sweepflop.bench measure``, reads those files and prints the figures below. ``signoff sim signoff/sweep5v.toml slice_i --schematic`` runs a deck on the schematic, and ``signoff run`` runs it for the spec rows.

The bench prints the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - shift_errors
     - Wrong bits of the chain at 10 MHz with 2 ns clock edges, over the 15-bit pattern 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 (isolated ones and zeros), read in each slice 2 ns before each falling edge, 45 bits in all.
   * - shift_errors_25ns
     - The same with 25 ns clock edges.
   * - held
     - 1 when slice 1 holds in all four retention cases below, otherwise 0.
   * - master_high_v, master_low_v, slave_high_v, slave_low_v
     - CLK_N level at which M (D rising, then D falling) and Q (rising, then falling) of slice 1 cross VPWR/2, with a 10 MHz clock and 25 ns edges.
   * - deadband_v
     - The lowest master level less the highest slave level, at 25 ns edges.
   * - static_deadband_v
     - The same from the quasi-static levels.
   * - agreement_frac
     - The 25 ns dead band less the quasi-static one, in magnitude, as a share of VPWR.
   * - static_*_v, static_ramp_us
     - The quasi-static levels and the ramp at which they settled.
   * - held_cases, static_current_na
     - Retention cases that held, and the largest static supply current of the chain in a held state.

The levels are read in two windows. D rises in the low phase after a first falling edge has preset both stages to 0, and falls one cycle later. In each window each stage output must cross VPWR/2 exactly once, and the CLK_N level at that moment is its level, on whichever edge it falls. The quasi-static levels come from the same sequence with clock ramps of 2.5 us, 25 us, 250 us and 2.5 ms and flat phases of 200 ns. They are taken at the first ramp whose four levels lie within 0.02 V of the ramp ten times shorter, and ramps past that one are not read. Levels still moving at 2.5 ms are a failed measurement. No .dc sweep is used.

Retention is run for each stored value with CLK_N parked high and low. Two clock cycles write the value, CLK_N is parked, and D then moves to the other value, so that the open stage carries the opposite data. After 250 ns the static supply current is averaged over 100 ns. Then 10 nA pulls every storage node of slice 1 (the internal nodes of both stages and Q) towards the opposite rail for 5 us, and each node then gets 10 fC towards the opposite rail within 0.1 ns, one node every 50 ns. The case holds when every node is on its own side of VPWR/2 at the end of the 5 us and 50 ns after each kick, Q stays within 10% of its rail throughout, and the static current is at most 0.1 uA per slice.

A measurement fails, and the post step exits with an error so that signoff counts the run as void, when ngspice falls back to gmin or source stepping, when a stage output crosses VPWR/2 more than once in a window, or when the quasi-static levels do not settle. A stage that never switches is not a failure of the measurement. It gets the level -2 VPWR for a master and 3 VPWR for a slave, which ranks its dead band below any measured one, and its agreement is 3, above any measured share.

Every run starts without an operating point (uic), because an operating point of a latch lands on either state, and its preset phase writes the state. All runs use Gear integration with reltol = 1e-4 and trtol = 1. With the trapezoidal rule, circuit ii_two at tt_025C_5v00 rang rail to rail on M after its flip on a 2.5 us ramp, and the supply current of a held slice rang by up to 1.4 uA from step to step. With Gear at the default tolerances, R at ss_100C_4v50 jumped between states within one step of a 2.5 ms ramp. Each would have read as a second crossing.

3. Results
----------

The tables below were written by ``make readings``, which runs ``python3 -m sweepflop.readings --jobs 8 --rst doc/readings_figures.rst --sweep i_a ii_two`` on the schematics at the four CI corners, without mismatch. Figures that a failed measurement left out are marked n/m, and the messages of each run follow its table. The study's levels are those of its Table 1, for a 2 um process at 5 V, and stand as context only.

.. include:: readings_figures.rst

4. Findings
-----------

4.1 Circuit R
^^^^^^^^^^^^^

R meets the three binding rows on its schematic at all four CI corners. With 25 ns edges its chain loses 14 of 45 bits at both 5 V corners and none at the 3 V corners. Its quasi-static dead band is negative at every corner, near -0.24 V at 5 V and -0.13 V at 3.3 V. On a slow rising ramp the slave follows the master within a few millivolts of the clock, so a slow enough edge carries new data through both stages. That is the failure the study sets out to cure, and it matches the chain probe of R (design review, SR-4).

4.2 Circuit I
^^^^^^^^^^^^^

No reading of circuit I holds the shift row at 25 ns edges at any CI corner. Reading i_a loses 6 of 45 bits at both 5 V corners and 21 at both 3 V corners, and i_b and i_c lose between 16 and 21 everywhere. The study's claim of slow-edge tolerance for circuit I is therefore not borne out on these schematics at the seed sizing.

No reading of I meets the binding rows at all four corners. Reading i_a shifts every bit with 2 ns edges and holds at both 5 V corners, but at both 3 V corners no slice of its chain is ever written to 1, so it loses 21 bits and fails retention. Its quasi-static levels do not settle at any corner. At tt_025C_5v00 the slave's level for Q rising climbs from 0.09 V on the 2.5 us ramp to 0.87 V on the 2.5 ms ramp, so its agreement is not measured and the whole run counts as failed. Reading i_b lets the chain draw a static current of about 9.7 uA at tt_025C_5v00 while it holds a 0 with CLK_N parked high. There the open master passes D high through NMOS devices, and with keeper P2 on MB rather than MA nothing lifts MA above a threshold below VPWR, so P3 conducts against N2 (MA reads 3.96 V in that run). It fails retention at every corner. Reading i_c holds its unkept nodes by charge only. The 10 nA opposing current moves MA to 5.44 V at tt_025C_5v00, and retention fails at every corner.

Reading i_a is chosen for cells/flop_i.cdl. It misses fewer binding rows than i_b and i_c, and it is the reading whose connections match the study's account of the master step by step. Its misses stay listed in signoff/pending with their numbers.

4.3 Circuit II
^^^^^^^^^^^^^^

Both readings of circuit II shift every bit with 2 ns and with 25 ns edges and hold at all four CI corners, so circuit II tolerates the 25 ns edges that R does not. Neither meets the agreement row at all four corners. In ii_one the quasi-static levels never settle. At tt_025C_5v00 the master's level for D rising falls from 3.94 V on the 2.5 us ramp to 3.75 V on the 2.5 ms ramp, by 0.05 V to 0.08 V for each tenfold longer ramp, and the largest move between the two longest ramps is 0.12 V at ss_100C_4v50 and 0.24 V at tt_025C_3v30. A drift that is steady over three decades of ramp time is what charging through a subthreshold current would give, but no run isolated its cause. In ii_two the agreement is 0.10 at tt_025C_5v00 and 0.13 at ss_100C_4v50, within the limit of 0.16, and 0.18 at ss_100C_3v00, past it. At tt_025C_3v30 the master of ii_two loses its state during the 250 us falling ramp of the preset, so M crosses VPWR/2 twice in one window and the measurement fails.

Where ii_two's quasi-static dead band is measured it is -0.01 V. On ramps of 25 us and longer its slave takes a falling D on the rising ramp, within 0.01 V of the clock level at which the master takes it, so on a slow enough edge data passes both stages as it does in R. Its tolerance of 25 ns edges comes from the delay of its stages, not from a dead band in the clock level.

Reading ii_two is chosen for cells/flop_ii.cdl, because it misses only the agreement row and ii_one misses it at every corner. It has 18 transistors against the study's 16. The dead band at 25 ns edges is positive for both readings, near 0.25 V to 0.55 V, against the 4.2 V that the study's Table 1 implies for circuit II.

4.4 Sizing
^^^^^^^^^^

The width sweeps at the end of Section 3 change one device group at a time at tt_025C_5v00. Reading i_a shifts every bit with 2 ns edges only for keeper widths of 0.42 um and 0.50 um, and stops writing from 0.60 um. It needs pass widths of 0.70 um or more, and its losses at 25 ns edges grow from 6 bits below 2.52 um to 16 and 17 bits at 2.52 um and 3.36 um. Reading ii_two stops writing from keeper widths of 0.60 um and works at every pass width from 0.42 um to 3.36 um. The keeper is the group that sets the working range of both readings, and the plan's way to weaken a keeper further is to lengthen it.

5. Open items
-------------

The architecture, Section 2, chooses a reading only among those that meet the binding rows at all four CI corners, and otherwise moves the seed off the study's sizing by the least change that does before any layout. No reading of I or II meets them, and that search has not been run. The chosen readings are therefore working choices. Their misses and the search stand in signoff/pending.
