The study's figures for the sweep5v slices
==========================================

1. Design
---------

The library exists to answer one question of the study 'The Study on the Design of Static Flip-Flop Circuits for the Driving of Matrix Type Electrodes' (in translation). The study claims that its circuits I and II tolerate slow clock edges better than the conventional circuit R. This document describes the benches that measure the study's figures on the extracted slices sweep5v_flop_r, sweep5v_flop_i and sweep5v_flop_ii, and gives their results beside the study's own, which come from a 2 um process and stand as context only.

Every bench runs on the netlist that ``signoff extract`` writes, with the kit's device models, at the four CI corners. The benches are these.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Bench
     - Run by
     - Figures
   * - slice_r, slice_i, slice_ii
     - signoff's spec check at tt_025C_5v00 in 4 mismatch samples, and ``python3 -m sweepflop.deadband`` at every CI corner and in 4 samples at tt_025C_3v30, reading signoff's runs with its own
     - chain errors at 2 ns and 25 ns edges, retention, switching levels, dead bands and agreement
   * - edges_r, edges_i, edges_ii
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

Each search first runs its two ends, 1 ns and half the period. When the shortest edge loses a bit, the chain has no tolerated edge in the range. When half the period shifts every bit, the chain has no limit. Otherwise the search halves the ratio of its bracket a fixed number of times, then runs both bracketing edges again with the largest time step halved and reltol ten times tighter, 1e-5 in place of 1e-4. A top edge that shifts runs again on the same finer integrator. The 10 kHz and 100 MHz searches step at a thousandth of their periods, since the comparison of Section 8 found one ramp of each that loses a different count at a fiftieth, I's at 10 kHz and tt_025C_5v00 and I's at 100 MHz and tt_025C_3v30. The 1 MHz search steps at a fiftieth, since every ramp of its comparison passes and fails alike at both steps. The searches are set as follows.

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

A case without a found limit never prints longest_F_ns. signoff's spec check then reports that row as not measured, and as it counts a row measured only when every corner gives a value, it also leaves out the corners where a limit was found. At 100 MHz that holds for every cell, since R has no limit at any corner, I has a limit at ss_100C_4v50 and tt_025C_3v30 alone, and II fails at 1 ns at the 3 V corners and has no limit at the 5 V ones. The datasheets read every corner's case from the bench's post.log and give it in words. Where the finer integrator disagrees, the limit is reported as the range from longest_F_ns to failing_F_ns.

3. Energy per cycle
-------------------

The energy bench holds one slice with 0.1 pF on Q, clocked at 10 MHz with 2 ns edges. After four warm-up cycles it takes the charge that VPWR delivers over eight whole cycles, from and to the middle of a high clock phase, where CLK_N, D and Q are flat, and multiplies it by VPWR. A current-controlled source feeds VPWR's current into a 1 pF capacitor, so the simulator integrates the charge on the circuit's own steps. An earlier form of the bench integrated v(vpwr) i(vpwr) over the stored points afterwards, which left an error of about 3e-4 pJ per window. That is ten times I's clock energy, and it gave I a negative clock_pj. cycle_pj is that energy per cycle with D changing a quarter period after every falling edge, so that Q toggles every cycle. clock_pj is the same with D held low, as in most slices of a scan row, which pass a single token. The charge of the ideal D and CLK_N sources is not counted, since the driving logic pays it. A run that stops early, or whose Q does not move as D asks, prints no figure.

Circuit I has no clock inverter, and with D held low its stored nodes stay put, so its clock_pj is a few tens of attojoules while the CLK_N source pays for its gates. R's clock_pj includes its clock inverter, which VPWR feeds.

4. Switching levels and the worst-case dead band
------------------------------------------------

The slice bench of each circuit runs as a command of signoff, ``python3 -m sweepflop.bench run``. It runs the committed deck with ngspice in the run folder, below the corner's header.spice and the cells.spice that signoff writes there, then prints every figure and keeps the same lines in the folder's post.log. The deck holds two circuits. The three-slice chain gives the shift figures at 2 ns and 25 ns edges, retention of slice 1 and the switching levels of slice 1 at 25 ns edges. After those runs the control block loads slice 1 alone with its 0.1 pF load and runs the four quasi-static ramps on it, as architecture Section 11 plans. Both circuits load the same header, so slice 1 draws the same mismatch in each, which tests/simulation/test_one_slice.py holds.

The nominal runs of ``signoff sim`` with the deck before and after this change, on the extracted slices at every CI corner, compare as follows. On the one slice, the quasi-static levels of R at tt_025C_5v00 lie within 0.007 V of those that slice 1 of the chain gave on every ramp, and within 0.001 V on the 25 us ramp at which they settle. At the other corners R's quasi-static levels and dead band move by at most 0.003 V, and no other figure of R or I moves by 0.001 or more. I's quasi-static levels at tt_025C_5v00 lie within 0.003 V on the ramps up to 250 us. On the 2.5 ms ramp, I's slave passes the master's new state to Q as CLK_N rises through 3.06 V, where in the chain it held until the falling ramp reached 0.78 V. In the chain, Q also drives the next slice's master through its open pass devices. I's quasi-static levels fail to settle on either circuit at every corner, so its figures keep their failing values.

signoff's spec check runs the rows that carry mismatch samples at the first typical corner only, tt_025C_5v00, in samples 1 to 4 with the seeds 1 to 4, and ``signoff sim --samples 4`` draws the same seeds. ``signoff run --only spec`` on the shift rows and ``signoff sim --samples 4`` of slice_r gave the same post.log in each of R's four samples. So ``make check`` shares the twelve runs per slice that architecture Section 11 counts between signoff and the dead band stage, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 22 22 20 36

   * - Corners
     - Runs
     - Made by
     - Folder of each run
   * - tt_025C_5v00
     - samples 1 to 4
     - signoff's spec check
     - build/signoff/sweep5v/spec/slice_r/tt_025C_5v00_sample_N
   * - all four CI corners
     - nominal
     - ``make deadband-runs``
     - build/deadband/nominal/spec/slice_r/CORNER
   * - tt_025C_3v30
     - samples 1 to 4
     - ``make deadband-runs``
     - build/deadband/samples/spec/slice_r/tt_025C_3v30_sample_N

The folders of I name slice_i in place of slice_r. ``make deadband-runs`` runs ``python3 -m sweepflop.deadband --runs-only`` beside the signoff run. ``make deadband`` then runs it with ``--gather``, which simulates nothing, reads signoff's eight runs with its own sixteen, and fails when a run of either share left no post.log or ran another deck than the committed one. It judges the binding rows shift, retention and agreement in every run against the locked limits, and a miss fails the stage unless signoff/pending holds the row. It writes build/deadband/figures.json and a table per cell and corner.

The worst-case dead band of a slice is the least quasi-static dead band over those runs. A run whose level measurement failed carries the failing levels, whose dead band is -5 VPWR, so it ranks worst. ``make montecarlo`` runs 200 samples at each typical corner into build/montecarlo/ and writes doc/montecarlo_figures.rst. CI does not run it. Its run on the working tree of the change that narrowed I's XN4 covers R and I, with ``--benches slice_r slice_i`` under ``taskset -c 2-7`` and 6 jobs, is in doc/montecarlo_figures.rst and took 30.3 minutes and 180.5 CPU-minutes. Over R's 400 samples the least quasi-static dead band is -0.279 V, at tt_025C_5v00 in sample 199, and I's levels fail to settle in 400 of its 400 samples.

5. Results
----------

5.1 Longest tolerated edge
^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the longest clock edge, from 0 to 100%, at which a chain of each slice with 0.1 pF on each Q shifted every bit. The edge figures come from the spec check of ``make check`` on the 8-core machine on the working tree of the change that lengthened II's keepers, with each search at the time step of Section 8, a thousandth of the period at 10 kHz and 100 MHz and a fiftieth at 1 MHz, and are read by the bench's post from build/signoff/sweep5v/spec/edges_CIRCUIT/CORNER/post.log. R's and I's figures equal those of the run on the change that narrowed I's XN4, whose 1 MHz search stepped at a thousandth of its period. The study's Table 1 gives, in us, 0.15 at 10 kHz, "90" at 1 MHz and no limit at 100 MHz for R, 1.5 at 10 kHz and no limit at 1 MHz and 100 MHz for I, and no limit at any of the three for II.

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
     - 8.66
   * - tt_025C_5v00
     - I
     - 9.00
     - 10.28
     - no limit, 5 ns shifts
     - 2.60
   * - tt_025C_5v00
     - II
     - 159.46
     - 155.92
     - no limit, 5 ns shifts
     - 30.14
   * - ss_100C_4v50
     - R
     - 17.71
     - 18.41
     - no limit, 5 ns shifts
     - 11.96
   * - ss_100C_4v50
     - I
     - 12.63
     - 12.49
     - 4.09
     - 3.70
   * - ss_100C_4v50
     - II
     - 616.61
     - no limit, the top edge shifts
     - no limit, 5 ns shifts
     - 36.75
   * - tt_025C_3v30
     - R
     - 41.24
     - 40.04
     - no limit, 5 ns shifts
     - 27.39
   * - tt_025C_3v30
     - I
     - 29.41
     - 32.97
     - 1.00
     - 7.01
   * - tt_025C_3v30
     - II
     - 2823.62 to 3343.70, the integrators disagree
     - no limit, the top edge shifts
     - no limit, 5 ns shifts
     - 36.75
   * - ss_100C_3v00
     - R
     - 57.82
     - 59.05
     - no limit, 5 ns shifts
     - 36.75
   * - ss_100C_3v00
     - I
     - 48.83
     - 48.62
     - fails at 1 ns
     - 10.86
   * - ss_100C_3v00
     - II
     - 10918.86 to 12930.01, the integrators disagree
     - no limit, the top edge shifts
     - 2.24
     - 36.75

Each limit is the lower edge of a bracket whose upper edge, about 1.2 times longer, lost bits. At 10 kHz and 1 MHz circuit I tolerates shorter clock edges than R at every corner, between 0.60 and 0.84 of R's. At 100 MHz it shifts every bit at the top edge of 5 ns at tt_025C_5v00, as R does, but loses bits from 4.999 ns at ss_100C_4v50 and from 1.223 ns at tt_025C_3v30, and at 1 ns at ss_100C_3v00, where its Q takes 6.3 ns to rise and 6.5 ns to fall at 0.1 pF against the 5 ns half period. The study's claim for I, an edge a hundred times longer than R's at low frequency, does not hold for these slices in SKY130. The finer integrator gave every count of I's searches again. The last column is the full ramp at max_transition, three quarters of the longest good ramp at 10 MHz with 0.005 pF and with 0.15 pF on each Q (doc/characterisation.rst, Section 3.2), and it lies below every 10 kHz and 1 MHz figure of its cell and corner. The lighter load binds at every bracket, and I's column is 0.26 to 0.31 of R's. The column comes from the 10 MHz bisection at the 2 ns step of Section 8, in the characteriser's run on the change that ran that search at both ends of the load axis, and the comparison of Section 8 found both ramps of every bracket alike at 2 ns and at 100 ps. The 10 MHz chain's clock is a piecewise-linear source whose points the control block computes from each ramp. With a PULSE clock, R's rerun of 43.13 ns at tt_025C_3v30, at 50 ps and reltol 1e-5, stopped with ngspice's time step too small at 1.82156 us, the end of the 18th falling ramp, where two of the pulse's own breakpoints fell 6e-23 s apart. A piecewise-linear clock has no breakpoints but its points, which lie at least the flat time apart, and with it every bisection deck of R and I runs. The edges searches keep the PULSE clock. ngspice writes a computed vector into a command with six significant digits, so at 10 kHz both points of a 1 ns ramp late in the run would land on the same time, and a first CI run with a piecewise-linear clock there stopped every edges deck in its first run.

Circuit II answers the study's question the other way. At 10 kHz its chain shifts edges 10.7 times longer than R's at tt_025C_5v00, 35 times at ss_100C_4v50 and 68 and 189 times at the 3 V corners. At 1 MHz it shifts edges 10.3 times longer than R's at tt_025C_5v00 and every bit at the top edge of 500 ns, half the period, at the other three corners. At 10 MHz it shifts every bit at the bisection's longest ramp of 49 ns with either load at three corners, so its max_transition there is the search's top. At tt_025C_5v00 the chain with 0.005 pF loses bits from 40.92 ns, 3.3 times R's failing ramp, and one of the four mismatch samples loses bits at the check's ramp of 30.14 ns (doc/characterisation.rst, Section 4). At 100 MHz it shifts every bit at the top edge of 5 ns at three corners and loses bits from 2.73 ns at ss_100C_3v00, where its Q takes 4.5 ns to fall at 0.1 pF against the 5 ns half period. The study's claim for II, no limit at any frequency, does not hold in full, since a limit of 159 ns to 10.9 us remains at 10 kHz, but II's gain over R is at least the tenfold that the study's conclusion gives. At 10 kHz at the 3 V corners the finer integrator shifted every bit at the failing ramps, so those limits are ranges. II's keepers N1 and N3 are 1.46 um long and N3 is 0.63 um wide (doc/readings.rst, Section 5.6), and at tt_025C_5v00 the chain keeps the edges of the study's sizing at 10 kHz and 1 MHz, 159.46 and 155.92 ns.

A lighter load tolerates shorter edges, since a light Q switches sooner and races through the next slice's master while a slow edge still holds it open. One-off runs of each edges deck with 0.005 pF on each Q in place of 0.1 pF, at tt_025C_5v00 alone, gave the limits of the next table beside those of the table above. They were ``signoff sim`` runs of a copy of each edges bench on the slices of the change that lengthened II's keepers, and the finer integrator agreed at every bracket but II's at 10 kHz.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Cell
     - 10 kHz, 0.005 / 0.1 pF (ns)
     - 1 MHz, 0.005 / 0.1 pF (ns)
     - 100 MHz, 0.005 / 0.1 pF (ns)
   * - R
     - 10.66 / 14.95
     - 10.28 / 15.16
     - no limit / no limit
   * - I
     - 3.27 / 9.00
     - 3.21 / 10.28
     - 3.34 / no limit
   * - II
     - 34.82 to 41.24, the integrators disagree / 159.46
     - 40.04 / 155.92
     - no limit / no limit

With 0.005 pF II's chain still shifts edges 3.3 and 3.9 times longer than R's at 10 kHz and 1 MHz, where with 0.1 pF it shifts 10.7 and 10.3 times longer, and I's edges fall to 0.31 of R's at both frequencies. No other corner and no load between the two was run.

5.2 Switching levels and dead bands
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The levels below are those of the nominal runs of ``make deadband`` (``python3 -m sweepflop.deadband --samples 4``) at tt_025C_5v00, with the study's Table 1 beside them. The datasheets give every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure at tt_025C_5v00 (V)
     - R
     - R, study
     - I
     - I, study
     - II
     - II, study
   * - master level, D rising
     - 2.18
     - 2.70
     - 3.55
     - 4.06
     - 3.63
     - 4.50
   * - master level, D falling
     - 1.87
     - 2.80
     - 1.33
     - 4.73
     - 1.93
     - 4.76
   * - slave level, Q rising
     - 1.66
     - 2.06
     - 0.69
     - 1.00
     - 1.57
     - 0.30
   * - slave level, Q falling
     - 2.03
     - 2.13
     - 1.95
     - 0.70
     - 1.30
     - 0.00
   * - dead band at 25 ns edges
     - -0.16
     - 0.57
     - -0.61
     - 3.06
     - 0.36
     - 4.20
   * - quasi-static dead band
     - -0.24
     - not given
     - failed
     - not given
     - failed
     - not given
   * - worst-case dead band
     - -0.26
     - not given
     - failed
     - not given
     - failed
     - not given

The study's dead bands are computed here from its Table 1 levels by the plan's definition, the lowest master level less the highest slave level. Its own text gives 0.53 V for R and 3.36 V for I from other pairs of levels, and nothing for II. At the 3 V corners I's slave crosses mid-supply for a rising Q only after the falling clock edge has ended, so its level there reads 0 V. I's quasi-static levels never settle: the slave's level for Q rising still moves by 0.05 to 1.73 V between the 250 us and 2.5 ms ramps in every one of its twelve runs, so every quasi-static figure of I takes its failing value and the agreement row misses (signoff/pending). R's worst-case dead band is -0.255 V, at tt_025C_5v00 in sample 4, and R meets shift, retention and agreement in all twelve of its runs. II's 25 ns dead band is positive, 0.36 V, where R's and I's are negative, since the lower of its master's levels, 1.93 V for a falling D, lies above the higher of its slave's, 1.57 V for a rising Q. The study's band for II by the same definition is 4.20 V, about twelve times II's in SKY130. II's quasi-static levels never settle either. Between the 250 us and 2.5 ms ramps the slave's level for Q rising moves 1.20 V in the nominal run at tt_025C_5v00, and a master or slave level moves 0.038 to 0.173 V in every other run at tt_025C_5v00, ss_100C_4v50 and tt_025C_3v30. At ss_100C_3v00 the master's output crosses mid-supply four times on the 2.5 ms ramp. So every quasi-static figure of II takes its failing value and agreement_ii misses (signoff/pending). II meets shift and retention in all twelve of its runs.

At the 3 V corners the dead bands of I's 25 us and 250 us ramps agree within 2 mV, so the 250 us ramp read alone is a quasi-static reference there even though the 2.5 ms ramp still moves. Against it I's 25 ns dead band misses the agreement row's 0.16 of VPWR at both corners, as the table gives for the runs of ``make deadband`` in ``make check`` on the change that added the figure agreement_250us_frac.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Corner
     - Runs
     - Dead band at 25 ns edges (V)
     - Dead band of the 250 us ramp (V)
     - agreement_250us_frac
   * - ss_100C_3v00
     - nominal
     - 1.017
     - 0.000
     - 0.339
   * - tt_025C_3v30
     - nominal and samples 1 to 4
     - 0.768 to 0.777
     - 0.000
     - 0.233 to 0.235

The cause is I's Q pull-down XN4, 0.42 um wide and 1.46 um long so that the slave writes a 1 at ss_n40C_3v00. On a falling 25 ns edge the keeper N3 holds SB low until the pass pair's overdrive beats it, and XN4 then takes the 0.1 pF of Q down slowly, so Q crosses mid-supply only as CLK_N reaches 0.18 V at ss_100C_3v00 and 0.42 V at tt_025C_3v30. On the 250 us ramp the slave follows the master as CLK_N rises through 0.91 and 0.95 V. A wider or shorter XN4 that agrees there conducts enough at ss_n40C_3v00, with its gate a PMOS threshold above the low M, to hold Q low against XP5, and none of the sizes tried in the frame met both. tests/study/test_ramp_agreement.py holds the figure at the two 3 V corners, and both stand in signoff/pending as misses.

5.3 Energy per cycle
^^^^^^^^^^^^^^^^^^^^

The energies come from the spec check of ``make check`` on the 8-core machine on the working tree of the change that lengthened II's keepers, on the extracted slices. R's and I's equal those of the run on the change that narrowed I's XN4 to the digits shown.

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
     - 2.712
     - 0.498
     - 2.899
     - 0.00003
     - 3.335
     - 0.497
   * - ss_100C_4v50
     - 1.956
     - 0.306
     - 2.153
     - 0.00010
     - 2.503
     - 0.307
   * - tt_025C_3v30
     - 0.942
     - 0.134
     - 1.126
     - 0.00001
     - 1.326
     - 0.134
   * - ss_100C_3v00
     - 0.745
     - 0.095
     - 0.899
     - 0.00004
     - 1.097
     - 0.096

Of R's 2.71 pJ at tt_025C_5v00, 1.25 pJ is the load's C VPWR^2 / 2. I's energy with D low is 32 aJ a cycle at tt_025C_5v00, which its second simulation in tests/built/test_energy_by_hand.py gives too. I draws 7 to 21% more per toggling cycle than R. The internal energy of its Q fall, where the narrow XN4 pulls Q down slowly, is 2.1 to 2.3 times R's (doc/characterisation.rst, Section 4). The study gives no energy and no area. Every slice is 110.59 um2. II draws 0.497 pJ a cycle at tt_025C_5v00 with D held low, as much as R. Its clock inverter drives three gates of the slave, where R's drives one gate of each of its four transmission gates. Per toggling cycle II draws 23 to 28% more than R at the 5 V corners and 41 to 47% more at the 3 V corners.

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
     - R's and I's cycle_pj at tt_025C_5v00 against the load's C VPWR^2 and the Liberty's internal energies, R's clock_pj against the Liberty's clock energies, and I's cycle_pj and clock_pj against a second deck written apart from the bench, which integrates VPWR's charge on a capacitor of its own
     -

7. Cost
-------

Architecture Section 11 allows each slice 20 CPU-minutes at the four CI corners for its characterisation, chain bisection, slice benches, and edges and energy benches together. The table below gives each slice's share at step 8, where circuit II was drawn. The characterisation rows come from ``make liberty`` with 8 jobs and an empty cache for R and I, and with 6 jobs for II (doc/characterisation.rst, Section 6). The first edges row comes from the decks of Section 5.1 at step 7, run as harness jobs of ``edges.job``, each in its own process under ``/usr/bin/time`` and ``taskset -c 0-2``. The second comes from ``signoff sim signoff/sweep5v.toml edges_CIRCUIT -j 4`` of each cell in turn under ``/usr/bin/time`` and ``taskset -c 2-5``, with folders under build/edgecost, while signoff's stalling deck held another core. The energy rows are a third of the 2.4 CPU-minutes that the twelve energy decks of R, I and II took at step 7. The slice bench rows share out the 504 CPU-seconds of the stage ``slice benches at every corner`` of ``make check`` on the 8-core machine at step 8, 24 runs, over the 36 runs that the stage and signoff's spec check make together.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part (CPU-minutes)
     - sweep5v_flop_r
     - sweep5v_flop_i
     - sweep5v_flop_ii
     - Row
   * - characterisation with the 10 MHz bisection
     - 15.8
     - 14.0
     - 14.0
     -
   * - edges decks, one per corner, with the 1 MHz search at a fiftieth
     - 11.5
     - 10.2
     - not run
     -
   * - edges decks, one per corner, with the 1 MHz search at a thousandth
     - 20.9
     - 13.3
     - 15.4
     -
   * - energy decks, one per corner
     - 0.8
     - 0.8
     - 0.8
     -
   * - slice benches, 12 runs
     - 4.2
     - 4.2
     - 4.2
     -
   * - all per-slice stages, at this step
     - 41.7
     - 32.3
     - 34.4
     - 20 a slice

An edges deck makes at most 26 chain runs of 18.5 periods each. With the step at a fiftieth of the period, as Section 8 allowed at every frequency at step 7, R's decks took 11.5 CPU-minutes and I's 10.2, where the same control blocks at a thousandth took 37.8 and 30.9 in the same way on the same cores. Since step 8 the 1 MHz search steps at a thousandth (Section 8), and the decks of R, I and II take 20.9, 13.3 and 15.4 CPU-minutes. With I's XN4 narrowed, the rule of Section 8 moved the 10 kHz and 100 MHz searches to a thousandth of their periods and the 10 MHz bisection to a fiftieth. In ``make check`` on the 8-core machine the characterisation with an empty cache and the bisection at 100 ps took 637, 488 and 434 CPU-seconds for R, I and II, and with the bisection at 2 ns the bisection and its checks take 211, 154 and 131 CPU-seconds beside tables of 153, 119 and 154, about 6.1, 4.5 and 4.8 CPU-minutes a slice. ``signoff sim signoff/sweep5v.toml edges_CIRCUIT -j 2`` of each cell in turn, under ``taskset -c 0,1`` and ``/usr/bin/time`` with folders under build/edgecost, took 16.0, 13.2 and 12.4 CPU-minutes for the edges decks of R, I and II. With II's keepers lengthened, the comparison of Section 8 moved the 1 MHz search back to a fiftieth of its period, and the same command under ``taskset -c 6,7``, while other runs held the other cores, took 10.1, 8.3 and 9.6 CPU-minutes. With the 10 MHz bisection at both ends of the load axis and D's slew as a second axis of the setup and hold tables, the characterisation takes about 10.9, 7.6 and 10.4 CPU-minutes (doc/characterisation.rst, Section 6). I's limit bench adds 0.3 and each fast_data bench 0.2. With the slice benches and energy decks of step 8, a slice now takes about 26.2, 21.5 and 25.2 CPU-minutes. All three shares are over the row, and the miss stands in signoff/pending as budget:per_slice.

The table below gives where the CPU time of one slice bench run goes, for R and I at tt_025C_5v00, nominal, on the extracted netlists. It compares the deck of Section 5, whose quasi-static ramps run on the three-slice chain, with the committed deck, which runs them on one slice (Section 4). Each figure is the mean of four runs of the run.sp that ``signoff sim signoff/sweep5v.toml slice_r --corner tt_025C_5v00 --samples 0`` writes, or slice_i, copied with a ``shell`` line after each part that prints the CPU seconds of the ngspice process from /proc/PID/stat. The copies ran under ``taskset`` on core 4 or 5 with signoff's .spiceinit, the two decks of a circuit side by side, while the other six cores ran other simulations. The model load is the CPU time from the start of ngspice to the first line of its control block.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Part (CPU seconds)
     - R, ramps on the chain
     - R, ramps on one slice
     - I, ramps on the chain
     - I, ramps on one slice
   * - model load
     - 0.65
     - 0.73
     - 0.66
     - 0.64
   * - chain at 2 ns edges
     - 7.96
     - 8.20
     - 6.61
     - 6.63
   * - chain at 25 ns edges
     - 7.25
     - 7.37
     - 5.32
     - 4.97
   * - levels at 25 ns edges
     - 3.09
     - 2.66
     - 2.15
     - 2.23
   * - ramp of 2.5 us
     - 7.04
     - 1.70
     - 4.58
     - 1.26
   * - ramp of 25 us
     - 6.69
     - 1.48
     - 4.20
     - 1.30
   * - ramp of 250 us
     - 6.39
     - 1.52
     - 4.15
     - 1.23
   * - ramp of 2.5 ms
     - 5.49
     - 1.55
     - 4.11
     - 1.13
   * - retention, four cases
     - 6.97
     - 6.53
     - 5.62
     - 5.58
   * - load of the one-slice circuit
     - none
     - 0.55
     - none
     - 0.51
   * - end of the process
     - 0.21
     - 0.23
     - 0.21
     - 0.22
   * - whole ngspice process
     - 51.73
     - 32.52
     - 37.62
     - 25.72

A second model load costs about 0.5 s here, not the 10 s of architecture Section 11, because signoff's header includes the kit's continuous model files directly. The ramps on one slice save 19.2 s of R's run and 11.9 s of I's, so the second circuit pays for itself many times over. On an idle core and without signoff's .spiceinit, one run of the deck of Section 5 took 27.2 s for R and 19.8 s for I, about half of the figures above. The two chain runs now take half of each run and retention a fifth.

``make deadband-runs`` now makes 16 runs of R and I, since signoff's spec check makes the other 8 (Section 4). ``python3 -m sweepflop.deadband --samples 4 --jobs 2 --out build/slicecost/deadband --signoff-out build/slicecost/signoff_run --runs-only``, under ``taskset -c 4,5`` and ``/usr/bin/time`` with the bench entries of Section 4 in a copy of signoff/sweep5v.toml, took 454 CPU-seconds, 7.6 CPU-minutes, with signoff sim's own work. That is about 28 s a run on two loaded cores. The six-core run of ``.ci/run`` made the same 16 runs in 288 CPU-seconds, 18 s a run.

8. Time step of the chain searches
----------------------------------

Each chain search steps at a fiftieth of its period where both ramps of its bracket, for every drawn cell at every CI corner, pass and fail alike with the largest time step at a fiftieth and at a thousandth of the period, and at a thousandth elsewhere (architecture Section 7). The searches are the edges benches' at 10 kHz, 1 MHz and 100 MHz and the 10 MHz bisection behind max_transition. ``make steps JOBS=8`` (``python3 -m sweepflop.steps compare --jobs 8``, about 4 minutes and 24.5 CPU-minutes of ngspice analysis on the 8-core machine in its last run) runs the comparison on the extracted slices with one deck per cell and corner, run folders under build/steps/compare, reltol 1e-4 as in the searches, and each search's own clock source of Section 5.1, a PULSE source for the edges searches and a piecewise-linear one for the 10 MHz bisection. An earlier run with a PULSE clock for every search, ``python3 -m sweepflop.steps compare --jobs 4`` under ``taskset -c 0-3``, gave the same counts in every row. It takes each search's bracket on main from sweepflop/step_brackets.toml, which names the datasheet or figures file that gave it. A search that found no bracket has its two ends run instead, since they decided its case. These are R at 100 MHz, I at 100 MHz at tt_025C_5v00 and II at 100 MHz at the 5 V corners and at 1 MHz at the 3 V corners, whose top edge shifts, I at 100 MHz at ss_100C_3v00 and II at 100 MHz at the 3 V corners, whose 1 ns edge fails, and the 10 MHz bisection of R at ss_100C_3v00 and of II at the three corners other than tt_025C_5v00, whose 49 ns ramp shifts. Each ramp of the 10 MHz bisection runs with 0.005 pF and then with 0.15 pF on each Q, as its search runs it, and its row counts the bits of the first load that lost any. Each run's CPU seconds are the analysis time that ngspice's rusage command printed after it. The command writes the rows to sweepflop/step_comparison.csv, from which sweepflop/steps.py sets each search's step, and the tables below to doc/steps_figures.rst.

.. include:: steps_figures.rst

The first comparison, of R and I, found the three edges searches alike at every row. When II was drawn at step 8, its rows were added and those of R and I kept. ``make steps STEP_CELLS=sweep5v_flop_ii`` can do that only once the table holds a row of II, since the characteriser and the edges benches take their steps from the table when they load and the rule fails for a listed cell without rows. II's first rows were therefore made by steps.compare and steps.merged called from a one-off script while the rule still listed R and I, and then the rule took II into its list. When I's XN4 was narrowed, ``make steps STEP_CELLS=sweep5v_flop_i`` ran I's rows at the brackets of the new slice, and once the searches had run at the steps that it gave, ``make steps JOBS=8`` ran every cell at the brackets that they found. The tables above hold the rows of the last run, described at the end of this section. Two searches differ and step at a thousandth of their periods. At 10 kHz I's chain at tt_025C_5v00 loses 3 bits at the bracket's lower ramp of 9.005 ns with a 2 us step and none with a 100 ns step, so that search steps at 100 ns, with reruns at 50 ns. At 100 MHz I's chain at tt_025C_3v30 shifts every bit at 1.223 ns with a 200 ps step and loses 1 with a 10 ps step, so that search steps at 10 ps, with reruns at 5 ps. When II's keepers were lengthened, ``make steps STEP_CELLS=sweep5v_flop_ii JOBS=8`` ran II's rows again at the brackets of the new slice. II's top edge at 1 MHz and ss_100C_3v00, 499.999 ns, which had lost 2 bits with a 20 ns step and none with a 1 ns step, now shifts at both, so every row of the 1 MHz search is alike and it steps at 20 ns, with reruns at 10 ns. At 10 kHz II's upper ramps at tt_025C_3v30 and ss_100C_3v00, 3343.70 and 12930.01 ns, shift with a 2 us step and lose 3 and 2 bits with a 100 ns step, so that search would step at a thousandth for II alone too. The 10 MHz bisection is alike at every row and steps at a fiftieth, 2 ns, with reruns at 1 ns. With a PULSE clock, R's bisection deck of the typical corners stopped on a rerun at 100 ps with ngspice's time step too small, which the piecewise-linear clock of the 10 MHz chain ended (Section 5.1). When the 10 MHz bisection came to run both ends of the Liberty's load axis, ``python3 -m sweepflop.steps compare --jobs 8`` ran every cell at the brackets that the new search found. Every row of the edges searches lost the same count as in the run before, and every row of the 10 MHz bisection is alike at both steps, so no search changed its step.
