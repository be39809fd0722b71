The study's figures for the sweep5v slices
==========================================

1. Design
---------

The library exists to answer one question of the study 'The Study on the Design of Static Flip-Flop Circuits for the Driving of Matrix Type Electrodes' (in translation). The study claims that its circuits I and II tolerate slow clock edges better than the conventional circuit R. This document describes the benches that measure the study's figures on the extracted slices sweep5v_flop_r and sweep5v_flop_i, and gives their results beside the study's own, which come from a 2 um process and stand as context only.

Every bench runs on the netlist that ``signoff extract`` writes, with the kit's device models, at the four CI corners. The benches are these.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Bench
     - Run by
     - Figures
   * - slice_r, slice_i
     - signoff's spec check at tt_025C_5v00 in 4 mismatch samples, and ``python3 -m sweepflop.deadband`` at every CI corner
     - chain errors at 2 ns and 25 ns edges, retention, switching levels, dead bands and agreement
   * - edges_r, edges_i
     - signoff's spec check, once per CI corner
     - the longest tolerated clock edge at 10 kHz, 1 MHz and 100 MHz
   * - energy_r, energy_i, energy_ii
     - signoff's spec check, once per CI corner
     - supply energy per 10 MHz cycle with D toggling and with D held low

The datasheets of doc/datasheet/ gather these figures per cell and corner with the Liberty's timing, and ``make datasheets`` draws them as one page each in build/datasheet/.

2. Longest tolerated edge
-------------------------

2.1 Method
^^^^^^^^^^

The edges bench drives the slice benches' three-slice chain, with 0.1 pF on each Q and the same 15 bits, from a clock whose rising and falling ramps last one edge time each from 0 to 100%. The chain shifts correctly when every slice holds its expected bit 2 ns before each falling edge starts. The bench searches each frequency in turn within one ngspice control block, so each corner loads the models once.

Each search first runs its two ends, 1 ns and half the period. When the shortest edge loses a bit, the chain has no tolerated edge in the range. When half the period shifts every bit, the chain has no limit. Otherwise the search halves the ratio of its bracket a fixed number of times, then runs both bracketing edges again with the largest time step halved and reltol ten times tighter, 1e-5 in place of 1e-4. A top edge that shifts runs again on the same finer integrator. The searches are set as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 22 24

   * - Frequency
     - Edges tried
     - Steps
     - Bracket ratio
     - Largest time step
   * - 10 kHz
     - 1 ns to 50 us
     - 6
     - 1.18
     - 100 ns, 50 ns on the reruns
   * - 1 MHz
     - 1 ns to 500 ns
     - 5
     - 1.21
     - 1 ns, 0.5 ns on the reruns
   * - 100 MHz
     - 1 ns to 5 ns
     - 3
     - 1.22
     - 10 ps, 5 ps on the reruns

The top edge is half the period less 1 ps, since ngspice reads a pulse of no width as one that lasts the whole run. Each step count is the least that brings the bracket within a ratio of 1.23.

2.2 Printed figures
^^^^^^^^^^^^^^^^^^^

The bench's post, ``python3 -m sweepflop.edges measure``, reads the search from the run's log, checks that it followed its rules, and prints these figures for each frequency F.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - longest_F_ns
     - the longest edge that shifted every bit, printed only when a limit lies between the ends
   * - failing_F_ns
     - the shortest edge that lost a bit, printed with longest_F_ns
   * - no_limit_F
     - 1 when half the period shifts every bit
   * - fails_shortest_F
     - 1 when the 1 ns edge loses a bit
   * - reruns_agree_F
     - 1 when the finer integrator gave every count of the search again
   * - shortest_F_ns, top_F_ns
     - the two ends tried

A case without a found limit never prints longest_F_ns. signoff's spec check then reports that row as not measured, and as it counts a row measured only when every corner gives a value, it also leaves out the corners where a limit was found. At 100 MHz that holds for both cells, since R has no limit at any corner and I fails at 1 ns at the 3 V corners. The datasheets read every corner's case from the bench's post.log and give it in words. Where the finer integrator disagrees, the limit is reported as the range from longest_F_ns to failing_F_ns.

3. Energy per cycle
-------------------

The energy bench holds one slice with 0.1 pF on Q, clocked at 10 MHz with 2 ns edges. After four warm-up cycles it integrates the power drawn from VPWR over eight whole cycles, from and to the middle of a high clock phase, where CLK_N, D and Q are flat. cycle_pj is that energy per cycle with D changing a quarter period after every falling edge, so that Q toggles every cycle. clock_pj is the same with D held low, as in most slices of a scan row, which pass a single token. The charge of the ideal D and CLK_N sources is not counted, since the driving logic pays it. A run that stops early, or whose Q does not move as D asks, prints no figure.

Circuit I has no clock inverter, and with D held low its stored nodes stay put, so its clock_pj is close to zero while the CLK_N source pays for its gates. R's clock_pj includes its clock inverter, which VPWR feeds.

4. Switching levels and the worst-case dead band
------------------------------------------------

signoff's spec check runs the rows that carry mismatch samples at tt_025C_5v00 only, in samples 1 to 4. ``make deadband`` therefore runs the slice benches of R and I through ``signoff sim`` at all four CI corners and in samples 1 to 4 at both typical corners, twelve runs per slice, as architecture Section 11 counts them. It judges the binding rows shift, retention and agreement in every run against the locked limits, and a miss fails the stage unless signoff/pending holds the row. It writes build/deadband/figures.json and a table per cell and corner.

The worst-case dead band of a slice is the least quasi-static dead band over those runs. A run whose level measurement failed carries the failing levels, whose dead band is -5 VPWR, so it ranks worst. ``make montecarlo`` runs 200 samples at each typical corner into build/montecarlo/ and writes doc/montecarlo_figures.rst. CI does not run it.

5. Results
----------

5.1 Longest tolerated edge
^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the longest clock edge, from 0 to 100%, at which a chain of each slice shifted every bit. The figures come from ``signoff run signoff/sweep5v.toml --only spec`` on the 8-core machine, on the working tree that became this change. The study's Table 1 gives, in us, 0.15 at 10 kHz, "90" at 1 MHz and no limit at 100 MHz for R, and 1.5 at 10 kHz and no limit at 1 MHz and 100 MHz for I.

.. list-table::
   :header-rows: 1
   :widths: 18 14 17 17 17 17

   * - Corner
     - Cell
     - 10 kHz (ns)
     - 1 MHz (ns)
     - 100 MHz (ns)
     - max_transition / 0.6 (ns)
   * - tt_025C_5v00
     - R
     - 14.95
     - 15.16
     - no limit, 5 ns shifts
     - 11.41
   * - tt_025C_5v00
     - I
     - 4.58
     - 3.89
     - 2.73
     - 3.15
   * - ss_100C_4v50
     - R
     - 17.71
     - 18.41
     - no limit, 5 ns shifts
     - 15.27
   * - ss_100C_4v50
     - I
     - 6.42
     - 5.74 to 6.97, the integrators disagree
     - 1.83
     - 4.80
   * - tt_025C_3v30
     - R
     - 41.24
     - 40.04
     - no limit, 5 ns shifts
     - 32.34
   * - tt_025C_3v30
     - I
     - 24.83
     - 22.36
     - fails at 1 ns
     - 19.68
   * - ss_100C_3v00
     - R
     - 57.82
     - 59.05
     - no limit, 5 ns shifts
     - 36.75
   * - ss_100C_3v00
     - I
     - 34.82
     - 40.04
     - fails at 1 ns
     - 29.59

Each limit is the lower edge of a bracket whose upper edge, about 1.2 times longer, lost bits. At every corner and frequency, circuit I tolerates shorter clock edges than R, between a quarter and two thirds of R's at 10 kHz and 1 MHz, and it fails at the 3 V corners at 100 MHz, where its Q takes more than one period to rise. The study's claim for I, an edge a hundred times longer than R's at low frequency, does not hold for these slices in SKY130. At ss_100C_4v50 and 1 MHz the bisection lost 3 bits at 6.97 ns and the finer integrator none, so that limit is a range. The last column is the full ramp at the Liberty's max_transition, three quarters of the longest good ramp at 10 MHz (doc/characterisation.rst, Section 3.2), and it lies below every 10 kHz and 1 MHz figure of its cell and corner.

5.2 Switching levels and dead bands
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The levels below are those of the nominal runs of ``make deadband`` (``python3 -m sweepflop.deadband --samples 4``) at tt_025C_5v00, with the study's Table 1 beside them. The datasheets give every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure at tt_025C_5v00 (V)
     - R
     - R, study
     - I
     - I, study
   * - master level, D rising
     - 2.18
     - 2.70
     - 3.54
     - 4.06
   * - master level, D falling
     - 1.87
     - 2.80
     - 1.33
     - 4.73
   * - slave level, Q rising
     - 1.66
     - 2.06
     - 0.00
     - 1.00
   * - slave level, Q falling
     - 2.03
     - 2.13
     - 1.55
     - 0.70
   * - dead band at 25 ns edges
     - -0.16
     - 0.57
     - -0.22
     - 3.06
   * - quasi-static dead band
     - -0.24
     - not given
     - failed
     - not given
   * - worst-case dead band
     - -0.26
     - not given
     - failed
     - not given

The study's dead bands are computed here from its Table 1 levels by the plan's definition, the lowest master level less the highest slave level. Its own text gives 0.53 V for R and 3.36 V for I from other pairs of levels. I's slave crosses mid-supply for a rising Q only after the falling clock edge has ended, so its level reads 0 V. I's quasi-static levels never settle: the slave's level for Q rising still moves by 0.07 to 2.42 V between the 250 us and 2.5 ms ramps in every one of its twelve runs, so every quasi-static figure of I takes its failing value and the agreement row misses (signoff/pending). R's worst-case dead band is -0.255 V, at tt_025C_5v00 in sample 4, and R meets shift, retention and agreement in all twelve of its runs.

5.3 Energy per cycle
^^^^^^^^^^^^^^^^^^^^

The energies come from the same spec run as Section 5.1. Circuit II's bench runs on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - R, toggling (pJ)
     - R, D low (pJ)
     - I, toggling (pJ)
     - I, D low (pJ)
     - II, toggling (pJ)
     - II, D low (pJ)
   * - tt_025C_5v00
     - 2.706
     - 0.498
     - 3.294
     - -0.000
     - 3.009
     - 0.396
   * - ss_100C_4v50
     - 1.953
     - 0.306
     - 2.421
     - -0.000
     - 2.288
     - 0.214
   * - tt_025C_3v30
     - 0.941
     - 0.134
     - 2.163
     - -0.000
     - 1.564
     - 0.079
   * - ss_100C_3v00
     - 0.744
     - 0.095
     - 1.330
     - -0.000
     - 1.514
     - 0.046

Of R's 2.71 pJ at tt_025C_5v00, 1.25 pJ is the load's C VPWR^2 / 2. I draws more per toggling cycle than R at every corner, since its output stage conducts from rail to rail while its Q rises slowly (doc/characterisation.rst, Section 4). The study gives no energy and no area. Both slices are 110.59 um2.

6. Checks and planted faults
----------------------------

The edges and energy rows are stretch rows, so signoff's spec check only notes a run that printed nothing. ``make datasheets``, which CI runs after signoff, reads every corner's edges and energy figures and fails when one is missing or its post reported a failed measurement, so such a run fails CI.

The measurement code is tested as the plan asks. The table below names each test and the planted fault that it catches.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Test
     - What it holds
     - Planted fault
   * - tests/test_level_sense.py
     - on a synthetic flip-flop with four unequal levels, each master level read at 25 ns edges lies above its quasi-static level and each slave level below, by the clock's slope times the stage delay
     - edge_swapped: the 25 ns run reads its clock as VPWR less the clock
   * - tests/test_deadband.py
     - the worst-case dead band is the least of unequal values in both orders, and a failed level ranks worst
     - max_for_min: the aggregator takes the greatest
   * - tests/test_edges.py
     - the search's ends, steps, time steps and reruns, and the printed cases, with a missing or garbled result failing
     -
   * - tests/study/test_edges_by_second_simulation.py
     - R's first bracket at tt_025C_5v00 that both integrators agree on holds in a second deck with a PWL clock, read by the slice benches' reader
     -
   * - tests/built/test_energy_by_hand.py
     - R's cycle_pj and clock_pj at tt_025C_5v00 against the load's C VPWR^2 and the Liberty's internal energies
     -

7. Cost
-------

Architecture Section 11 allows the edges and energy benches of three circuits at four corners 30 CPU-minutes, and the slice benches of seven slices at twelve runs each 21. The figures below come from the runs of Section 5 on the 8-core machine, each deck's time taken from its run folder while every core ran one deck.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Runs
     - CPU-minutes
     - Row
   * - edges decks of R, one per corner
     - 4
     - 30.4
     -
   * - edges decks of I, one per corner
     - 4
     - 25.5
     -
   * - energy decks of R, I and II
     - 12
     - 2.4
     -
   * - edges and energy, R and I with II's energy
     - 20
     - 58.3
     - 30 for three circuits, 20 for two
   * - ``make deadband``, R and I
     - 24
     - 15.2
     - 6 for two slices

An edges deck makes at most 26 chain runs, each of 18.5 periods at a time step of a thousandth of the period, so about 20,000 time points, and the reruns at half the step cost twice as much. The two ends and the two reruns of each frequency alone make 18 of those 32 runs' worth, about 3.6 CPU-minutes a deck, so no count of bisection steps brings two circuits within the row. The steps stay at those of Section 2.1, and the miss stands in signoff/pending as budget:edges_energy. The slice benches cost about 38 s a run against the row's 15 s, and that miss stands as budget:slice_benches.
