Readings of circuits I and II
=============================

1. Design
---------

The study, 'The Study on the Design of Static Flip-Flop Circuits for the Driving of Matrix Type Electrodes', describes circuits I and II in words in its Section IV, and the copy lacks the figures that draw them. Each circuit is therefore a reading of the text, kept as a CDL schematic that is derived from no layout, with the port order D CLK_N Q VPWR VGND. The study's sizing, which the sweep-flop architecture, Section 2, takes as its starting point, has every device an nfet or pfet_g5v0d10v5 with L = 0.5 um, keepers at 0.42 um, pass devices and feedback clock gates at 0.84 um and forward inverters at 1.68 um. All readings capture on the falling edge of CLK_N, with the master transparent while CLK_N is high.

The readings below were written and measured. The chosen reading of each circuit is the library's schematic, with the seed of Section 5 and the changes of Sections 5.5 and 5.6 in its .param defaults, and the others are kept as study inputs at the study's sizing. Every reading carries two keeper lengths. lkeep_write sets the keepers that a pass device overpowers when it writes (N1 and P4 in I, N1 and N3 in II) and lkeep_hold the other two.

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
     - cells/flop_ii.cdl (chosen)
     - 16
     - The master of i_a twice. The slave copy is clocked by CKB from the slice's one clock inverter, so that both stages use NMOS pass devices and PMOS clock gates, as the study describes. This is the study's count of 16.
   * - ii_two
     - cells/readings/flop_ii_two.cdl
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
   * - deadband_250us_v, agreement_250us_frac
     - The dead band of the 250 us ramp alone, settled or not, and its agreement with the 25 ns dead band.
   * - held_cases, static_current_na
     - Retention cases that held, and the largest static supply current of the chain in a held state.

The levels are read in two windows. D rises in the low phase after a first falling edge has preset both stages to 0, and falls one cycle later. In each window each stage output must cross VPWR/2 exactly once, and the CLK_N level at that moment is its level, on whichever edge it falls. The quasi-static levels come from the same sequence with clock ramps of 2.5 us, 25 us, 250 us and 2.5 ms and flat phases of 200 ns. All four ramps are run and read. The levels are taken at the first ramp whose four levels lie within 0.02 V of the ramp ten times shorter. The levels of the 250 us ramp are also read alone, settled or not, for a second agreement figure that still measures where the sequence never settles. No .dc sweep is used.

Retention is run for each stored value with CLK_N parked high and low. Two clock cycles write the value, CLK_N is parked, and D then moves to the other value, so that the open stage carries the opposite data. After 250 ns the static supply current is averaged over 100 ns. Then 10 nA pulls every storage node of slice 1 (the internal nodes of both stages and Q) towards the opposite rail for 5 us, and each node then gets 10 fC towards the opposite rail within 0.1 ns, one node every 50 ns. The case holds when every node is on its own side of VPWR/2 at the end of the 5 us and 50 ns after each kick, Q stays within 10% of its rail throughout, and the static current is at most 0.1 uA per slice.

A level measurement fails when a stage output crosses VPWR/2 more than once in a window, at 25 ns edges or on any quasi-static ramp, when a stage never switches on one of the quasi-static ramps, or when the quasi-static levels are still moving at 2.5 ms. Its levels then take their failing values, -2 VPWR for a master and 3 VPWR for a slave, and its agreement takes 3, above any measured share. The post step prints them with every other figure of the run and writes the cause on a line of its own, so the chain and retention figures of the same run still stand and the agreement row fails. A stage that never switches at 25 ns edges takes the same failing level, and a second crossing or a stage that stays put on the 250 us ramp gives agreement_250us_frac its failing value of 3 in the same way. Only a failure of the simulation itself voids the run, when ngspice falls back to gmin or source stepping or leaves a waveform that can't be read, and the post step then exits with an error.

Every run starts without an operating point (uic), because an operating point of a latch lands on either state, and its preset phase writes the state. All runs use Gear integration with reltol = 1e-4 and trtol = 1. With the trapezoidal rule, circuit ii_two at tt_025C_5v00 rang rail to rail on M after its flip on a 2.5 us ramp, and the supply current of a held slice rang by up to 1.4 uA from step to step. With Gear at the default tolerances, R at ss_100C_4v50 jumped between states within one step of a 2.5 ms ramp. Each would have read as a second crossing.

3. Results
----------

The tables below come from two commands, and doc/readings_figures.rst holds both. ``make readings`` runs ``python3 -m sweepflop.readings --study --jobs 8 --rst doc/readings_figures.rst --sweep i_a ii_one``, the slice bench on R and on every reading of I and II at the study's sizing at the four CI corners without mismatch, with width sweeps of the two chosen readings at tt_025C_5v00. It took 4.8 minutes on this 8-core machine. ``make seeds`` runs the least-change search of Section 5 and writes the last part of the file. Figures that a void run left out are marked n/m, and the messages of each run follow its table. The study's levels are those of its Table 1, for a 2 um process at 5 V, and stand as context only.

.. include:: readings_figures.rst

4. Findings at the study's sizing
---------------------------------

4.1 Circuit R
^^^^^^^^^^^^^

R meets the three binding rows on its schematic at all four CI corners. With 25 ns edges its chain loses 14 of 45 bits at both 5 V corners and none at the 3 V corners. Its quasi-static dead band is negative at every corner, -0.24 V at 5 V and -0.13 V at 3.3 V, and its agreement is between 0.021 and 0.099. On a slow rising ramp the slave follows the master within a few millivolts of the clock, so a slow enough edge carries new data through both stages. That is the failure the study sets out to cure, and it matches the chain probe of R (design review, SR-4).

4.2 Circuit I
^^^^^^^^^^^^^

No reading of circuit I holds the shift row at 25 ns edges at any CI corner. Reading i_a loses 6 of 45 bits at both 5 V corners and 21 at both 3 V corners, and i_b and i_c lose between 16 and 21 everywhere. The study's claim of slow-edge tolerance for circuit I is therefore not borne out on these schematics at the study's sizing.

No reading of I meets the binding rows at all four corners. Reading i_a shifts every bit with 2 ns edges and holds at both 5 V corners, but at both 3 V corners no slice of its chain is ever written to 1, so it loses 21 bits and fails retention. Its quasi-static levels never settle. At the 5 V corners the slave's level for Q rising still moves 0.54 V and 0.40 V between the two longest ramps, and at the 3 V corners the slave never switches on the 2.5 us ramp, so its agreement takes the failing value everywhere. Reading i_b lets the chain draw a static current of 9.7 uA at tt_025C_5v00 while it holds a 0 with CLK_N parked high. There the open master passes D high through NMOS devices, and with keeper P2 on MB rather than MA nothing lifts MA above a threshold below VPWR, so P3 conducts against N2. It fails retention at every corner. Reading i_c holds its unkept nodes by charge only. The 10 nA opposing current moves MA to 5.44 V at tt_025C_5v00, and retention fails at every corner.

4.3 Circuit II
^^^^^^^^^^^^^^

Both readings of circuit II shift every bit with 2 ns and with 25 ns edges and hold at all four CI corners, so circuit II tolerates the 25 ns edges that R does not. Neither meets the agreement row at all four corners. In ii_one the quasi-static levels never settle. The largest move between the two longest ramps is that of the master's level for D rising, 0.08 V at tt_025C_5v00, 0.12 V at ss_100C_4v50 and 0.10 V at ss_100C_3v00, and that of the slave's level for Q falling, 0.24 V at tt_025C_3v30. A drift that is steady over three decades of ramp time is what charging through a subthreshold current would give, but no run isolated its cause. In ii_two the agreement is 0.100 at tt_025C_5v00 and 0.125 at ss_100C_4v50, within the limit of 0.16, and 0.179 at ss_100C_3v00, past it. At tt_025C_3v30 the master of ii_two loses its state during the 250 us falling ramp of the preset, so M crosses VPWR/2 twice in one window and the measurement fails.

Where ii_two's quasi-static dead band is measured it is between -0.01 V and 0.00 V. On ramps of 25 us and longer its slave takes a falling D on the rising ramp, within 0.01 V of the clock level at which the master takes it, so on a slow enough edge data passes both stages as it does in R. Its tolerance of 25 ns edges comes from the delay of its stages, not from a dead band in the clock level. The dead band at 25 ns edges is positive for both readings, 0.25 V to 0.55 V, against the 4.2 V that the study's Table 1 implies for circuit II.

4.4 Sizing
^^^^^^^^^^

The width sweeps at the end of Section 3 change one device group at a time at tt_025C_5v00. Reading i_a shifts every bit with 2 ns edges only for keeper widths of 0.42 um and 0.50 um, and stops writing from 0.60 um. It needs pass widths of 0.70 um or more, and its losses at 25 ns edges grow from 6 bits up to 1.68 um to 16 and 17 bits at 2.52 um and 3.36 um. Reading ii_one stops writing with 2 ns edges from keeper widths of 0.60 um, and it shifts with 2 ns edges at every pass width from 0.42 um to 3.36 um, while its losses at 25 ns edges grow from 6 bits at 1.26 um to 16 at 2.52 um. The keeper is the group that sets the working range of both readings, and the plan's way to weaken a keeper further is to lengthen it.

5. Seeds
--------

5.1 Search
^^^^^^^^^^

No reading meets the three binding rows at the study's sizing, so the seed of each circuit moves off that sizing by the least change that does, as the architecture, Section 2, lays down. ``make seeds`` runs the search on every reading of I and II with ``python3 -m sweepflop.seeds``. Each reading's candidates are the study's sizing, then every single-group change, then every keeper option combined with one option of another group, each change count in order of added gate area. The groups and their options are these.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Options besides the study's sizing
   * - keepers
     - the keepers that a pass device overpowers (lkeep_write) at 1.46 um and then 2.42 um, the longest gates of two and three gate columns, and then all four keepers at each length
   * - pass pair
     - wpass = 1.68 um
   * - forward inverters
     - wfwd = 2.52 um and 3.36 um
   * - clock inverter, circuit II only
     - wclk = 0.63 um and 0.84 um

The placer places each candidate first, and one whose placement is not proved OPTIMAL is listed with the solver's status and not simulated. A placed candidate is screened by the slice bench at the four CI corners without mismatch. The first that meets shift, retention and agreement there is run with the 4 mismatch samples at each typical corner, and the first that meets all three in every run is the reading's seed. Where no candidate meets all three rows, the candidates that met shift and retention at the four corners are run with the mismatch samples in list order, and the first that meets both in every run is the seed, with its agreement miss. A run that leaves no result stops the search. Between readings, a seed that meets all three rows comes before one that misses agreement, then the fewer changes, then the smaller added gate area, then the reading nearest the study (i_a, i_b, i_c for I, and ii_one, the study's count of 16, before ii_two for II).

The search took 17.2 minutes on this 8-core machine for 236 bench runs, none of them read again from earlier runs. It gave the same choice as a first run whose report step stopped on an error in the generator.

5.2 Results
^^^^^^^^^^^

No candidate of any reading meets the agreement row at every corner, so both seeds are fallback seeds. Every placed candidate of I and of ii_one fails its quasi-static level measurement at every corner, most often because the levels still move at 2.5 ms, and otherwise by a second crossing or by a stage that never switches on one ramp. The candidates of ii_two that were placed cross mid-supply twice on a quasi-static ramp at one corner or more, and its study's sizing also misses the limit at ss_100C_3v00 with 0.179.

Each reading ends as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Reading
     - Candidates placed
     - Outcome
   * - i_a
     - 15 of 20
     - All four keepers at 2.42 um, the seventh candidate, is the first that shifts and holds in every run. All four keepers at 1.46 um, the fourth, shifts and holds at the four corners without mismatch, but mismatch sample 1 at tt_025C_3v30 loses 21 bits and fails retention.
   * - i_b
     - 15 of 20
     - No placed candidate holds at any corner. At the study's sizing the chain draws 9.7 uA at tt_025C_5v00 while it holds a 0.
   * - i_c
     - 15 of 20
     - No placed candidate holds at any corner.
   * - ii_one
     - 9 of 30
     - The study's sizing shifts and holds in every run.
   * - ii_two
     - 3 of 30
     - The study's sizing shifts and holds in every run. Only the clock inverter options fit beside it.

Both readings of II reach the fallback with no change. Reading ii_one is taken for circuit II, because it is nearer the study with its count of 16. Reading ii_two misses agreement at two corners and ii_one at all four, but the rule of the architecture does not rank fallback seeds by their agreement.

5.3 The seeds
^^^^^^^^^^^^^

The seeds are the following. cells/flop_i.cdl holds I's seed in its .param defaults with the narrower and longer pull-down of Section 5.5, and cells/flop_ii.cdl holds II's with the longer keepers of Section 5.6, each with the study's sizing named beside it.

.. list-table::
   :header-rows: 1
   :widths: 12 14 34 14 26

   * - Circuit
     - Reading
     - Change from the study's sizing
     - Added gate area
     - Placement
   * - I
     - i_a
     - N1, P2, N3 and P4 from L = 0.50 um to 2.42 um, W = 0.42 um kept
     - 3.23 um2
     - OPTIMAL, 14 of 14 gate columns in each row
   * - II
     - ii_one
     - none
     - 0
     - OPTIMAL, 13 of 14 gate columns in each row

The tables under "Seed of circuit I" and "Seed of circuit II" in Section 3 give every run of each seed beside the study's sizing of the same reading. Circuit I's seed shifts every bit with 2 ns edges and holds in all 12 runs, where the study's sizing lost 21 bits and failed retention at both 3 V corners. Its slower stages lose more with 25 ns edges, 17 bits at both 5 V corners against 6 and 12 at tt_025C_3v30, and none at ss_100C_3v00. Its dead band at 25 ns edges is -0.15 V, -0.18 V, -0.31 V and 0.07 V at the four corners, against the study's 4.06 V less 1.00 V at 5 V in a 2 um process. Its agreement miss is the slave's quasi-static level for Q rising, which still moves 0.18 V, 2.00 V, 0.08 V and 1.91 V between the 250 us and 2.5 ms ramps at tt_025C_5v00, ss_100C_4v50, tt_025C_3v30 and ss_100C_3v00, so agreement_i takes its failing value of 3 at every corner and sample.

Circuit II's seed is its study's sizing, so its table lists the runs without mismatch once, as those of the study's sizing. It shifts every bit with 2 ns and 25 ns edges and holds in all 12 runs, with a dead band at 25 ns edges of 0.25 V to 0.48 V over the corners and 0.25 V to 0.44 V over the samples. Its agreement miss is the drift of Section 4.3, and agreement_ii takes its failing value of 3 at every corner and sample.

5.4 Circuit II and the frame
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The study's sizing of ii_two already fills all 14 gate columns of each row. No keeper, pass pair or forward inverter option of ii_two fits the frame. With the overpowered keepers at 1.46 um its devices cover 14 N columns, and the placer proves that the diffusion breaks do not fit (INFEASIBLE). Every option at 2.42 um, and every pass pair and wider forward inverter, needs 16 to 20 N columns and is refused before the solver runs. Reading ii_one has 13 columns at the study's sizing and fits the overpowered keepers and all keepers at 1.46 um, but none of its placed candidates has settled quasi-static levels. So no drawable candidate of circuit II meets the agreement row in this frame, which is a finding for the frame. The frame's numbers are unchanged.

5.5 The pull-down of circuit I
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The search ran at the four CI corners, whose only 3 V corners are tt_025C_3v30 and ss_100C_3v00. At 3.0 V with slow transistors at 25 C, and at 3.0 to 3.3 V at -40 C, the search's seed of I loses every 1 of the chain at 10 MHz. Its slave's PMOS pass pair takes SA and SB only to a PMOS threshold above the low M, and a cold threshold leaves SB high enough that the study-sized XN4, 1.68 um wide and 0.50 um long, holds Q low against XP5. The library's I therefore has XN4 0.42 um wide and 1.46 um long, the longest gate of two columns, which takes 0.23 um2 off the seed's gate area. ``make cold`` holds its chain and retention at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00 (signoff/sweep5v_cold.toml). A copy of that configuration with 8 mismatch samples on the chain row, run with ``signoff sim`` at ss_n40C_3v00 on the extracted slice, lost no bit in any sample. The tables of Section 3 give the search's seed, with XN4 at the study's sizing.

5.6 The keepers of circuit II
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At 3.0 V with slow transistors at -40 C the search's seed of II loses 14 of 45 bits of the extracted chain at 10 MHz, keeping Q high where a 0 is written. The slave's NMOS pass pair XT3 and XT4 lifts SB only to 0.84 V against the keeper N3, which is on while Q is high, so XN4 stays off until CLK_N rises. The library's II therefore has N1 and N3 1.46 um long, the longest gate of two columns, and N3 0.63 um wide, which adds 1.11 um2 of gate area to the seed. The table gives the extracted chain at each step towards that sizing.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Keepers
     - Extracted chain
   * - N3 1.46 um long
     - The slave writes, but the chain still loses 14 bits at ss_n40C_3v00 at 10 MHz, since the master of the second slice fails the same way. Its pass device XT2 lifts MB only to 0.85 V against N1 and pulls the first slice's Q down to 2.53 V.
   * - N1 and N3 1.46 um long, the search's option of overpowered keepers
     - The chain shifts every bit at the three cold corners, but at 10 kHz and tt_025C_5v00 its longest tolerated edge falls from the seed's 159 ns to 41 ns (``make check``). The weak N3 lets the pass pair write so early in a slow falling CLK_N edge that Q changes while the next slice's master is still open.
   * - N1 and N3 1.46 um long, N3 0.63 um wide
     - The chain shifts every bit at the three cold corners, and at 10 kHz and tt_025C_5v00 it tolerates the seed's 159 ns edge again.

N3's width was chosen by one-off chain runs on the schematic at widths from 0.42 to 0.84 um, in which the 5 V edge grew and the cold write slowed as N3 widened, and on slices drawn at 0.63 and 0.66 um. At 0.63 um the extracted chain at ss_n40C_3v00 brought Q down 8.5 ns after the falling clock edge, and the one at 2.8 V, below the datasheet's supply range, still shifted. ``make cold`` holds the library's II to its chain and retention at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00 (signoff/sweep5v_cold.toml). A copy of that configuration with 8 mismatch samples on the chain row, run with ``signoff sim`` at ss_n40C_3v00 on the extracted slice, lost no bit in any sample. The tables of Section 3 give the search's seed, with N1 and N3 at the study's sizing.

6. Open items
-------------

Both seeds miss the agreement row on their schematics at every corner and sample, with case:reading_choice. Circuit I is now drawn at its seed with the pull-down of Section 5.5 (doc/layout.rst, Section 8), and its extracted slice misses agreement_i in the same way, which signoff/pending lists with its numbers. Circuit II is drawn at its seed with the keepers of Section 5.6 (Layout generation of the sweep5v slices, Section 9), and its extracted slice misses agreement_ii in the same way.
