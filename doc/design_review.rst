Review table of sweep-flop
==========================

1. Scope
--------

sweep-flop is a library of 5 V static D flip-flop slices for SKY130, one slice per display scan electrode at a pitch of 15.36 um. This table follows each finding against the plan, the sweep-flop architecture, to the fix it led to and to the test or run that covers it.

Build steps 1 to 8 of the plan are in place. Step 1 holds the slice frame in numbers with its tests, circuit R as hand-written CDL, the generator that draws a slice with klayout.db, the Magic step for .mag and LEF, and the three-slice array sweep5v_shift3_r. Step 2 holds the slice benches of R, I and II with their measurement code, the readings of I and II as hand-written CDL, and the schematic study of doc/readings.rst. Step 3 holds the ngspice harness, the characteriser with its chain bisection for max_transition, the Liberty of R at the four CI corners and its Verilog model generated from the Liberty (doc/characterisation.rst). Step 4 holds the frame of H = 7.20 um for every slice, the CP-SAT placer and router, the own grid check, R redrawn by the solvers and the planted spacing fault (doc/layout.rst). The first half of step 5 holds long gates of two and three gate columns in the frame and the placer, the slice bench's rule that a failed level gives failing values while the chain and retention figures of its run stand, and the least-change search for the seeds of I and II with its results (``make seeds``, doc/readings.rst, Section 5). The rest of step 5 drew and characterised I, step 6 added the study's benches and the datasheets, step 7 brought the per-slice cost down and found the mechanism of the stalling deck, and step 8 drew and characterised II. CI places, routes, draws and characterises R, I and II on their extracted netlists, runs their slice, edges and energy benches at every CI corner and runs ``signoff run signoff/sweep5v.toml``, which judges drc (Magic and KLayout), lvs, pex, lef, original, logic, liberty, arcs, rebuilt, the spec rows and the planted faults. Steps 9 to 12 are not built, so there is no sizing loop, chosen sizing, macro or block yet. Step numbers below are those of the plan's current build order. A finding whose cover belongs to a later step names that step and the row of signoff/pending that keeps it open.

Section 2 carries the fifteen findings of the sweep-flop design review, Section 3 the five findings of its review of the revised build order, Section 4 the five findings of its review of the least-change search, and Section 5 the five findings of its review of the per-slice budget and the sizing loop. Section 6 carries the four cases of a second review of the plan, filed as an issue against the project. Those cases were found by reading the plan and the specification. SR-4 was then simulated on the schematic of R by the probe ``bash benches/probes/run_chain_r_edges.sh``. SR-2 and SR-3 are now covered by the step 2 benches and study, SR-4 by the step 3 characterisation of R, and SR-1 was not simulated, because the sizing loop it concerns is not built.

2. Findings of the design review
--------------------------------

The table below gives each finding of the sweep-flop design review, Section 2, with its severity, the case that fails, the fix now in the plan and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - high
     - Reading A of circuit I switches its master at 1.38 V for D low, where the study gives 4.73 V. A chain of three slices at tt, 5 V and 10 MHz loses a one-cycle 1 in its second slice with 25 ns edges, and with keepers of 1.68 um it no longer writes.
     - No reading of I or II is drawn before step 2 has compared the readings on schematics. The shift row stays binding, and every miss against the study is listed with its numbers.
     - The slice benches of step 2 (benches/slice_i.sp), run on readings i_a, i_b and i_c at every CI corner by ``make readings`` (doc/readings.rst). Reading A shifts every bit with 2 ns edges at the 5 V corners, loses 6 of 45 bits with 25 ns edges there and cannot write a 1 at the 3 V corners. No reading of I meets the binding rows at all four corners. The seed of step 5 shifts and holds on I's extracted slice at every corner and sample, and misses agreement (``sweep5v:spec:agreement_i``, ``case:reading_choice``).
   * - DR-2
     - high
     - With a single clock inverter, both slave levels of circuit II follow the trip point of CKB near 2.0 V, which puts the seed dead band near -0.7 V.
     - Step 2 measures II with one clock inverter per slice and with one per latch. The clock inverter is a group of its own in the sizing loop.
     - The step 2 runs of benches/slice_ii.sp on both readings (doc/readings.rst). The one-inverter reading's quasi-static slave level for Q rising is 1.99 V at tt_025C_5v00, near the trip point of CKB as the case says, but its dead band at 25 ns edges is 0.25 V to 0.48 V over the CI corners, not negative. Both readings shift every bit with 25 ns edges, and neither meets the agreement row at all four corners. Open under ``sweep5v:spec:agreement_ii/schematic`` and ``plan:sweep5v_flop_ii``.
   * - DR-3
     - medium
     - A macro that gives the last slice's Q both the name Q and the name OUT[15] has two pins on one net, and its LVS fails.
     - Each net has one pin. OUT[15] has a second port shape on met2 at the right edge for chaining macros.
     - signoff lvs on the 16-slice macros at step 10. Open under ``plan:sweep5v_shift16_r``, ``plan:sweep5v_shift16_i`` and ``plan:sweep5v_shift16_ii``.
   * - DR-4
     - medium
     - A 25 ns dead band compared with nothing is flattered by any fast edge, so a swapped edge would pass unseen. A fixed limit of 0.3 V would fail even a sound R, whose stages each lag about 0.2 V at 25 ns edges.
     - The agreement row compares the 25 ns dead band with the quasi-static one as a share of VPWR, at most 0.16. The floor uses the quasi-static dead band. The level measurement has a sense and bound test and a planted edge swap.
     - Spec rows agreement_r, agreement_i and agreement_ii, printed by the slice benches. agreement_r passes on R's extracted netlist in CI. The sense and bound of the level reading are tested in tests/test_measure.py on a synthetic stage, and tests/simulation/test_bench_checks.py compares R's master level at 25 ns and 25 us ramps with a second simulation, the separate deck tests/cases/level_r.sp with its own integration and measure. tests/test_level_sense.py holds the 25 ns levels read by the bench's own measurement above and below the quasi-static ones by the clock's slope times the stage delay, on a synthetic flip-flop with four unequal levels, and the fault entry edge_swapped, which reads the 25 ns run's clock on the opposite edge, is caught by it in signoff's faults check.
   * - DR-5
     - high
     - Reading A sticks at 0 in its first slice at tt, 3.3 V and near 3 V at ss, 3.0 V. The level measurement then finds no crossing, the seed floor has no value and an edge search would return its lower bound.
     - A stage that never switches yields a failing value, which every worst-case aggregator ranks as the worst. The edge search tries both ends before it bisects.
     - The level measurement's unit tests (tests/test_measure.py), in which a stage that never switches gives the failing level and the worst dead band, and reading i_a at the 3 V corners in doc/readings.rst. The characteriser gives a Q that never switches a delay of 1 s and refuses to write a table that holds it, and the max_transition bisection tries both ends first and writes no Liberty where the shortest ramp fails (tests/test_characterise.py). The edges bench tries 1 ns and half the period before it bisects, prints fails_shortest_F and no longest edge where the shortest loses a bit, and tests/test_edges.py covers that case. Circuit I fails at 1 ns at 100 MHz at both 3 V corners (doc/study.rst, Section 5.1). The worst-case dead band of ``make deadband`` ranks a failed level worst in either position (tests/test_deadband.py), and with max in place of min (fault max_for_min) that test fails.
   * - DR-6
     - high
     - A .dc sweep of a latch lands on either stable state through the solver's gmin fallback. One such sweep read 0.09 V where a transient gives 3.94 V.
     - No latch is swept with .dc. Levels come from a slow ramp after a released preset, and a gmin fallback or a second crossing of mid-supply fails the job.
     - The slice benches and the characteriser start every run without an operating point and preset the state in the transient. A gmin or source stepping note in the run log and a second crossing in a window each fail the measurement (tests/test_measure.py, tests/test_bench.py) and the harness job (tests/test_harness.py, with real decks that ngspice is made to solve by gmin stepping and by source stepping).
   * - DR-7
     - medium
     - Close to a fold the slave's level still moves by 0.11 V between ramps of 2.5 us and 25 us.
     - The ramp grows tenfold until no level moves by more than 0.02 V, up to 2.5 ms. A level still moving then is a failed measurement.
     - The convergence rule in sweepflop/measure.py, with cases at 0.019 V and 0.021 V in tests/test_measure.py. The readings of I and the one-inverter reading of II do not settle by 2.5 ms (doc/readings.rst).
   * - DR-8
     - medium
     - The fault that leaves out the ss corner passes, because the project's copy still holds the ss Liberty of the clean build.
     - Every writer empties its output folder before writing, and a second fault entry runs the harness's corner test.
     - The fault entries ss_left_out_liberty, ss_left_out_rebuilt and ss_left_out_corner_test in signoff/sweep5v.toml, which signoff's faults check runs in CI. They were tried once outside signoff, with ``patch -p1`` on a copy of the project holding the clean build's outputs. ``make liberty`` in the patched copy left only the two tt files in build/lib, ``signoff run --only liberty`` failed on the missing ss_100C_4v50 file, ``signoff run --only rebuilt`` failed on lib/*.lib, and the corner test of tests/test_characterise.py failed. In signoff's faults check the liberty check stops with an error on the missing file instead of failing its per-corner items, which the check does not count as a catch, so ss_left_out_liberty stays open under a 'tool:' row of signoff/pending and the other two entries catch the fault.
   * - DR-9
     - high
     - CI within 45 minutes holds on 8 cores only. On 2 cores it needs 79 to 154 minutes against a limit of 60.
     - The budget is counted in CPU-minutes for the whole library of release 2. Each stage's time is printed, and one run is timed on 2 cores.
     - The runs under ``taskset -c 0,1`` at steps 3, 5, 7, 9 and 10. At step 3, with R alone characterised, ``.ci/run`` on a fresh clone under ``taskset -c 0,1`` passed in 1050 s, of which characterisation took 393 s and ``signoff run`` 261 s. Characterisation at that rate outgrows its row once seven slices are built, and the per-slice row stays open at step 7 (``budget:per_slice``).
   * - DR-10
     - high
     - The spec benches need 68 runs per cell, of which 11.3 CPU-minutes are model loads, and a 10 ns time step at 10 kHz alone costs 84 CPU-minutes.
     - One sampled bench deck per circuit loads the models once per corner and sample. CI uses 4 samples, and the time step is at most a thousandth of the period.
     - The slice benches are one deck per circuit, run once per corner and mismatch sample, and CI prints their stage times. The edges bench searches all three frequencies in one deck per corner, with the time step that the comparison of DR-29 allows, and the slice benches run their quasi-static ramps on one slice and share their runs with signoff's spec check. At step 7 the edges decks cost 11.5 CPU-minutes for R and 10.2 for I, and a slice bench run about 18 s, but a slice's stages together still take about 29 to 32 CPU-minutes against 20 (``budget:per_slice``, doc/study.rst, Section 7).
   * - DR-11
     - medium
     - Every planted fault repeats whole characterisation and bench stages inside signoff.
     - The harness caches results under the netlist's hash, the deck's text, the corner and the sample. Retention is one row per circuit.
     - The harness caches each job under a hash of the netlist's contents, the deck's text, the corner, the sample, the result names and the top models file (tests/test_harness.py). The fault that leaves out the ss corners reruns the characteriser in signoff's copy from that cache. Its time is inside the signoff stage of CI.
   * - DR-12
     - high
     - Three multipliers on four device groups give 81 candidates per circuit and 821 CPU-minutes.
     - A fixed list of 12 candidates per circuit, of which CI runs 3, and the loop is split over steps 8 and 9.
     - The run time of ``make sizing`` and the CI stage times at steps 8 and 9 (``plan:sizing_loop``).
   * - DR-13
     - medium
     - No stage budget counted the chosen sizings or the macros.
     - At most two chosen sizings per circuit become cells, and the budget covers 7 slices and 3 macros.
     - The CI stage times at release 2. Open under ``plan:chosen_sizings``.
   * - DR-14
     - low
     - A diffusion break charged as one grid column of 0.48 um leaves a diffusion gap of 0.19 um against the 0.30 um rule.
     - A break costs a whole gate column of 0.96 um, which leaves 0.67 um.
     - The placer keeps any two fingers that do not meet on one net at least a gate column apart, and signoff drc passes on R as the placer and router give it and on its three-slice array in CI. tests/test_place.py checks R's placement, and sweepflop/gridcheck.py holds every contact on its column.
   * - DR-15
     - high
     - A schematic chain of R at tt, 5 V and 10 MHz loses bits from 10 ns clock edges, and reading A of I from 15 ns. A binding chain row at 25 ns would therefore fail every seed and block every release.
     - The binding chain uses 2 ns edges. The chain at 25 ns and the longest tolerated edge are reported figures.
     - The locked limits hold shift_r, shift_i and shift_ii at 2 ns and the slow_shift rows as stretch rows, printed by the slice benches. shift_r passes on R's extracted netlist in CI, and slow_shift_r reads 14 wrong bits at tt_025C_5v00. The edges benches report the longest tolerated edge of R and I at 10 kHz, 1 MHz and 100 MHz at every CI corner (doc/study.rst, Section 5.1).

3. Findings of the review of the revised build order
----------------------------------------------------

The table below gives each finding of the sweep-flop design review, Section 4, which followed the change of the plan after R was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR-16
     - high
     - With the slice height set per sizing by its tallest finger and the router's rows, every band edge becomes a solver output, and slices of different sizings cannot abut.
     - One frozen frame for every slice at H = 7.20 with 0.84 um diffusion rows and six channel rows. Wider devices fold into fingers.
     - tests/test_frame.py holds the frame at H = 7.20 um and moves every relation one grid step past its limit. signoff drc passes on R and on its three-slice array sweep5v_shift3_r in CI, and the grid check holds every band of R at its frame edge (doc/layout.rst). Circuit I is drawn in the same frame at step 5, and signoff drc and lvs pass on it, on sweep5v_shift3_i and on the mixed array sweep5v_shift3_rir (doc/layout.rst, Section 8).
   * - DR-17
     - high
     - A max_transition of 0.75 of the bisected 0 to 100% ramp, read at the kit's 20 to 80% thresholds, is a longer ramp than the one at which the chain already loses bits.
     - The limit is 0.75 of the ramp in the 20 to 80% measure, 0.45 of the ramp. The chain runs at max_transition / 0.6 at every CI corner and sample and must shift every bit, and one step past the found ramp must lose one. A corner that fails at every ramp gets no Liberty.
     - tests/built/test_clock_limit.py in CI, and the hand check of 0.45 against each Liberty file in tests/built/test_built_figures.py (doc/characterisation.rst, Section 3.2). R at ss_100C_3v00, whose chain shifts at the longest ramp tried, is now held to the rule of DR-24. Every case of both slices passes. The step past of I at tt_025C_3v30, where the finer integrator once shifted every bit that the bisection lost, passes since the bisection steps at 100 ps (DR-29).
   * - DR-18
     - high
     - The spacing fault cannot fail signoff drc, because on the routing grid a dropped spacing puts two nets on one track, where they merge.
     - The fault names signoff lvs on R, beside the router's own test.
     - The fault entries spacing_dropped_lvs and spacing_dropped_router_test of signoff/sweep5v.toml. Both are caught in the faults check of every CI run. With the patch the router puts M, MA, Q and SA of R on one row and signoff lvs fails on sweep5v_flop_r, and the router's test on tests/cases/route_spacing.toml fails.
   * - DR-19
     - medium
     - The chain bisection for max_transition had no budget row, and the only 2-core timing was planned with R alone.
     - The bisection has its own row of 10 CPU-minutes, the table sizes are stated, and CI is timed on 2 cores at steps 3, 5, 7, 9 and 10.
     - The characteriser runs the 8 chain runs of a corner in one job and prints the time of the bisection apart from the tables. The closing note of step 3 gives each CI stage's time under ``taskset -c 0,1`` against its row.
   * - DR-20
     - medium
     - FEASIBLE at a conflict limit is a search stopped early, which could emit R 13% larger than the optimum.
     - Only OPTIMAL is accepted, and the conflicts used are printed against the limit.
     - tests/test_place.py and tests/test_route.py run each solver with limits too small to prove its optimum, and both fail with FEASIBLE and with UNKNOWN. R's placement needs 2,878 conflicts and its routing 268, against limits of 400,000.

4. Findings of the review of the least-change search
----------------------------------------------------

The table below gives each finding of the sweep-flop design review, Section 5, which followed the change of the plan that moves the seeds of I and II off the study's sizing by a least-change search and makes every level failure a failing value.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR-21
     - high
     - Both circuits can reach the fallback, where no candidate meets all three rows, and as first written only candidates that met all three were ever run with mismatch, so a fallback seed had no sampled runs.
     - When no candidate meets all three rows, the candidates that met shift and retention at the four corners are run with the mismatch samples in list order, and the first that holds at every corner and sample is the seed.
     - tests/test_seeds.py, whose cases refuse a candidate that fails in one mismatch sample only and take the fallback seed from the sampled runs in list order. The seeds table of ``make seeds`` in doc/readings_figures.rst lists the sampled column of every candidate that was run with mismatch.
   * - DR-22
     - high
     - A stage that never switches leaves an ngspice meas with no result, and a missing result voids the run together with its failing chain and retention figures.
     - The slice bench computes levels and crossings from the written waveforms. A failed level gives the level figures their failing values with a message naming the cause, and only a failed simulation voids the run.
     - tests/test_bench.py writes whole synthetic runs in which the chain shifts and slice 1 holds while one level measurement fails (a second crossing at 25 ns edges, a second crossing past the settled ramp, a slave that stays put on one ramp, levels still moving at 2.5 ms). Each run still prints shift_errors, shift_errors_25ns and held, prints agreement_frac as 3, and exits 0. tests/test_measure.py covers each rule of the quasi-static sequence.
   * - DR-23
     - high
     - Halving a step that is already scaled to the period need not test convergence, and rerunning only the found ramp lets a bisection that settled low on a coarse step agree with itself.
     - Both ramps that bracket the limit run again with the maximum step halved and reltol ten times tighter, and a change in either count takes the lower ramp and is reported.
     - The bisection deck of sweepflop/characterise.py reruns both bracketing ramps at a 50 ps step and reltol 1e-5, keeps the lower ramp and writes the disagreement into the report and the datasheet table. tests/test_characterise.py has a chain whose count changes with the step in three ways (the failing ramp shifts, the good one loses bits, the failing one loses another count), and tests/built/test_clock_limit.py holds each corner's reruns in CI. Circuit I at tt_025C_3v30 is such a case (doc/characterisation.rst, Section 4). The edges benches rerun both bracketing edges with the step halved and reltol 1e-5 and print the disagreement, which reports I at ss_100C_4v50 and 1 MHz as a range (doc/study.rst, Section 5.1).
   * - DR-24
     - medium
     - A slice that shifts every bit at the longest 10 MHz ramp tried has no ramp one step past it, so the one-step-past check fails on the best outcome.
     - When the top ramp of 49 ns passes, the corner has no limit below it, the run is repeated with the step halved and must pass, and the one-step-past check does not apply.
     - The bisection stops when the 49 ns ramp shifts every bit, runs it again at a 250 ps step and gives the corner no Liberty when a bit is lost there. tests/test_characterise.py covers a corner whose top ramp passes, one whose rerun loses a bit and one whose rerun is missing, and tests/built/test_clock_limit.py applies the rule to R at ss_100C_3v00, which answers the former ``miss:clock_step_past_ss_100C_3v00``.
   * - DR-25
     - high
     - R's characterisation took 12.7 CPU-minutes against 4.3 a slice, and signoff's model checks 6.4 against about 2.3, so release 2 would outgrow two cores.
     - Rows scaled from R's measured costs, characterisation cut to 6 CPU-minutes a slice, schematic benches leaving CI as each circuit is drawn, quasi-static ramps allowed on one slice.
     - Not met (``budget:per_slice``). One deck per pair of corners cut a slice's model loads from 32 to 10, and the nominal max_transition check inside the bisection's deck to 8. With the 10 MHz bisection at 100 ps, which DR-29's comparison requires, R's characterisation costs 15.8 CPU-minutes and I's 14.0 (doc/characterisation.rst, Section 6). The schematic benches of R and I have left CI.

5. Findings of the review of the per-slice budget and the sizing loop
---------------------------------------------------------------------

The table below gives each finding of the sweep-flop design review, Section 6, which followed release 1 and the change of the plan that rebases the budget on measured costs, lets each search step at a fiftieth of the period where a comparison allows it, and scores the sizing loop on clock-to-Q, energy, CLK_N capacitance and the longest edge. DR-28 and DR-29 are answered at step 7 and again at step 8, when circuit II was drawn, and the others name the step that will answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR-26
     - high
     - The seed of I misses agreement in all twelve of its runs and the seed of II at every corner, and no drawable candidate of the seed search meets it. A chosen sizing such as sweep5v_flop_i_fast would reach sign-off with agreement at its failing value, while only a seed could list a binding miss, and the locked limits have no rows for a chosen sizing.
     - The loop measures the quasi-static dead band and agreement of each Pareto member at the four CI corners. A chosen sizing keeps its circuit's binding rows at the locked limits, named through a variable of the project's configuration, and may list only a miss that its seed has too. A new miss rejects the member, and the next by clock-to-Q is taken.
     - Not built yet. The loop's table of Pareto members at step 9 and the chosen sizings' spec rows at step 10 will cover it (``case:chosen_sizing_rows``, ``plan:sizing_loop``, ``plan:chosen_sizings``).
   * - DR-27
     - high
     - With two chosen sizings per circuit, release 2 has seven slices, 140 CPU-minutes for the per-slice stages alone and 232 in all, which is 116 minutes on two cores. Letting the budget decide how many sizings ship would drop cells to meet it.
     - One chosen sizing per circuit, fixed before the loop runs as the member with the least clock-to-Q, so the rows count five slices.
     - The stage times of steps 8 to 11 against their rows. Step 7 measures R and I against the row of 20 CPU-minutes a slice (``budget:per_slice``).
   * - DR-28
     - high
     - The stalling arcs deck of I holds one core for 27 to 41 minutes after the stages before signoff, which already take about 60 minutes on two cores, so the run needs 100 to 105 minutes. II shares I's master and each chosen sizing its circuit's, so a second stalling deck would hold both cores and pass the 120-minute limit.
     - The stall is budgeted as wall time on the critical path. ``make check`` starts the signoff run as soon as its views are built and runs the other simulation stages beside it. Step 7 finds the stall's mechanism from the deck, and step 8 runs II's timing decks under signoff before II's other work.
     - ``make check`` starts ``signoff run`` right after the characterisation and runs the characterisation tests, the second simulations of the bench figures and the slice bench runs that signoff does not make beside it (the Makefile's targets check-signoff and check-beside). The stall's mechanism is in doc/characterisation.rst, Section 5. On a rising CLK_N ramp of 83 ps with D high nothing that is on holds I's master, the ramp couples MA and MB 0.7 to 0.9 V above VPWR, and ngspice's step falls towards its least value. I's slice drawn with its narrowed XN4 couples less CLK_N wiring to MA, and its deck finishes, but the layout fix that would end the trap is still ``case:clock_coupling_i``. ``.ci/run`` on a clean clone of 16cc516 passed in 3511 s (58.5 minutes) under ``taskset -c 0,1``, with the signoff run taking 2173 s of it beside the other stages, and in 2629 s under ``taskset -c 2-7``. At step 8 II's timing decks ran under signoff as soon as II had its first Liberty, on a configuration that listed II alone. All 68 arcs items passed in 10 s, so none of II's decks stalls, and II's schematic benches left CI. ``.ci/run`` on a clean clone of fa51683, with II drawn, passed in 2991 s (49.9 minutes, 171 CPU-minutes) on the 8-core machine, against the 40 minutes of architecture Section 11 (``budget:eight_cores``), with the signoff run taking 1983 s of it after a characterisation of 749 s. Under ``taskset -c 0,1`` a clean clone of the same commit passed in 5429 s (90.5 minutes, 172 CPU-minutes), within the 100 minutes of the row, with the characterisation taking 1789 s and the signoff run 3368 s beside the other simulation stages. With I's XN4 narrowed, no deck of I stalls under signoff, and ``.ci/run`` on a clean clone of 12eabce passed in 2431 s (40.5 minutes, 78 CPU-minutes) under ``taskset -c 0,1`` and in 1030 s (17.2 minutes, 81 CPU-minutes) under ``taskset -c 2-7``, the two runs side by side on the 8-core machine. With II's keepers lengthened, the layout stage takes 267 s, most of it routing II, and the 1 MHz search steps at a fiftieth of its period again, and ``.ci/run`` on a clean clone of e839090 passed in 2410 s (40.2 minutes, 72 CPU-minutes) under ``taskset -c 0,1``. Two more slices at about 18 to 21 CPU-minutes each would keep the run within the rows of architecture Section 11.
   * - DR-29
     - high
     - The step of a fiftieth of the period was compared only for R at 10 kHz and 1 MHz and I at 10 kHz at tt_025C_5v00. The 10 MHz bisection behind max_transition and I at 1 MHz are where counts already change with the integrator, and 100 MHz was never compared.
     - A search steps at a fiftieth of its period only where both ramps of its bracket at every CI corner pass and fail alike at a fiftieth and at a thousandth of the period, for both cells and every search including the 10 MHz bisection, and at a thousandth elsewhere.
     - The comparison of doc/study.rst, Section 8, made by ``python3 -m sweepflop.steps compare`` (``make steps``), and the rule in sweepflop/steps.py with its tests in tests/test_steps.py. At step 8 II's rows joined the comparison, and II's top edge at 1 MHz and ss_100C_3v00 loses 2 bits with a 20 ns step and none with a 1 ns step, so the 1 MHz search steps at a thousandth, 1 ns. With I's XN4 narrowed, the comparison finds one row of I that differs at 10 kHz and one at 100 MHz, so those searches step at a thousandth too, and the 10 MHz bisection alike at every row, so it steps at a fiftieth, 2 ns (doc/study.rst, Section 8).
   * - DR-30
     - medium
     - Candidate A dominates B on every figure, so B stays out of the Pareto set. A then loses a bit in one mismatch sample and drops out, and the loop reports a set without B, possibly choosing no sizing although B beats the seed.
     - After each drop the set is formed again over the remaining candidates above the floor, and each newly admitted member is run with the samples, until every member has passed them.
     - Not built yet. The loop's unit test in which the dominating candidate fails a sample comes with the loop at step 9 (``plan:sizing_loop``).

6. Cases of the second review
-----------------------------

The second review of the plan raised four cases, here called SR-1 to SR-4. Each held for the plan as written, and each guarded a part that was not built yet, so each stands in signoff/pending under its own key until its covering test lands. The table below gives each case, the rule it adds to the description of the part concerned, and the test that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 14 26 12 20

   * - Id
     - Case in brief
     - Holds for the plan
     - Rule added
     - Disposition
     - Covering test to come
   * - SR-1
     - A chosen sizing of I or II becomes a library cell with no shift, retention or agreement row, because the locked rows name only the three seed cells and the sizing loop screens on DRC, LVS and dead band alone. A candidate with thin forward inverters keeps a positive dead band, may lose its state to 10 fC at ss_100C_3v00, and would still ship in release 2.
     - Yes. Section 9 of the plan binds these rows on every slice, but neither Section 8 nor Section 9 writes them for the chosen cells.
     - Every library cell carries shift, retention and agreement rows at the locked limits, the chosen sizings through the project's own signoff file. The sizing loop drops a candidate that misses any of the three at any CI corner or sample before it forms the Pareto set. The circuit's bench deck already prints these figures, so the screen costs no extra run.
     - Not built yet, ``case:chosen_sizing_rows`` (with ``plan:sizing_loop`` and ``plan:chosen_sizings``).
     - A unit test of the sizing loop in which a candidate with a good dead band and held = 0 stays out of the Pareto set, and the spec rows of every chosen cell judged by signoff at step 9.
   * - SR-2
     - Step 2 takes the reading closest to the study and keeps the study's sizing whatever it measures. If that is reading A, which the plan itself reports stuck at 0 at tt, 3.3 V, then shift_i fails at a binding corner for good. The row is locked and the sizing is frozen, so release 1 can never be signed off.
     - Yes. The plan chooses the reading by likeness to the study alone, and Section 9 keeps a missed binding row open, which blocks a release.
     - Step 2 chooses the reading closest to the study among those that meet shift, retention and agreement on the schematic at all four CI corners. If none meets them, the seed departs from the study's sizing before layout starts, and the study-sized reading stays in doc/ as a schematic result with its misses and numbers.
     - Built, with a miss, ``case:reading_choice``. The study of doc/readings.rst measured every reading at every CI corner, and none of I or II meets the three rows at all four corners. The least-change search of ``make seeds`` then ran every drawable candidate of every reading, and none meets the agreement row at every corner. The seeds are therefore the first candidates that meet shift and retention at every corner and sample, reading i_a with all four keepers at 2.42 um for I and reading ii_one at the study's sizing for II, and their agreement misses stand in signoff/pending with their numbers.
     - The slice benches on every reading by ``make readings``, and signoff's rows shift_i, retention_i and agreement_i, and those of II, held to the schematic until the layout exists (``sweep5v:spec:*_i/schematic`` and ``*_ii/schematic``).
   * - SR-3
     - The retention row names no parked time and no shape for the 10 fC disturbance. In the reading with P2 on b and N1 on a, a stored 0 with CLK_N parked low and D high leaves a held at 0 V by N1, but b reaches a only through P1, which stops conducting below its threshold. A leakage of 1 pA into about 5 fF then lifts b by 1 V in 5 ms. N2 then conducts against P3, yet a bench that parks for microseconds prints held = 1. Spread over 10 ns, 10 fC is only 1 uA, which any keeper absorbs.
     - Yes. Section 9 defines retention by parking and by the charge alone, so a drifting node or a slow disturbance passes.
     - The retention bench holds each state with CLK_N parked at each level while 10 nA pulls each storage node towards the opposite rail, until every node has settled. It then puts 10 fC within 0.1 ns on each storage node, towards the opposite rail. held = 1 needs Q at its full level and no static path from VPWR to VGND after each step. The locked row's wording leaves these terms to the bench, so the locked limits stay as they are.
     - Built. The retention runs of the slice benches follow the rule, and retention_r passes on R's extracted netlist in CI.
     - tests/simulation/test_bench_checks.py runs the retention case of reading i_c, whose MA is held low by charge alone, and it must not hold. The planted fault feedback_cut cuts the drain of I's keeper XN1 from MB, and signoff's faults check expects retention_i to fail on the slice drawn again from it.
   * - SR-4
     - The plan reports that a chain of R at tt, 5 V loses bits from 10 ns edges. With 12 ns edges the master opens before the slave closes on the rising edge, and the new bit can reach Q half a cycle early. The planned Liberty has setup and hold against the falling edge only and no max_transition on CLK_N, so timing analysis passes the design and it loses data.
     - Yes. Section 6 of the plan names no limit on the CLK_N transition and no end for the clock slew axis, and no planned arc describes a race through both stages during one slow edge. The probe of the schematic chain of R at tt_025C_5v00 shifts every bit with edges up to 10 ns and loses 6 of 45 bits with 11 ns and 12 ns edges. At 12 ns slice 1's Q takes the next bit at the rising edge, half a cycle early, and the isolated 1 never reaches slice 2.
     - The Liberty file of each cell and corner sets max_transition on CLK_N from the longest edge at which a three-slice chain of that cell shifts every bit at that corner, in the file's own slew thresholds. The CLK_N slew axis ends at that value. The plan's DR-17 fixed the rule as 0.45 of the longest good 0 to 100% ramp at 10 MHz, checked at every mismatch sample.
     - Built. The chain runs with 0.005 pF and with 0.15 pF on each Q, the ends of the tables' load range. The Liberty of R sets max_transition on CLK_N to 5.196 ns at tt_025C_5v00, 7.178 ns at ss_100C_4v50, 16.432 ns at tt_025C_3v30 and 22.050 ns at ss_100C_3v00 (doc/characterisation.rst).
     - tests/built/test_clock_limit.py reads the chain at max_transition / 0.6 at every CI corner with every load of the axis and in each mismatch sample of the typical corners with both ends, and one step past the found ramp, for all three cells in CI. Its two cases of II at tt_025C_5v00 fail and stand in signoff/pending.

7. Checked and held
-------------------

The table below lists what was run or read for this document, and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Item
     - Run or source
     - Result
   * - Frame figures from the design review, Section 3
     - ``python3 -c "from sweepflop import frame; print(frame.relations(frame.build()))"`` from the project's root, on the frame of H = 7.20 um. These three relations do not depend on the slice height.
     - Gate spacing 0.46 um against 0.21 (poly.2), contact to gate 0.145 um against 0.055 (licon.11) and diffusion across a seam 0.48 um against 0.30 (hvdifftap.15a), as the design review states.
   * - Rows for chosen cells outside the lock (SR-1)
     - ``signoff validate`` on a scratch configuration outside the project that includes signoff/sweep5v.limits.toml and adds one [[spec]] row for a chosen cell.
     - The configuration is valid, so the rows of SR-1 need no change to the locked limits.
   * - Cells that the locked rows name (SR-1)
     - The binding rows of signoff/sweep5v.limits.toml, read in full.
     - shift, retention and agreement rows exist for sweep5v_flop_r, sweep5v_flop_i and sweep5v_flop_ii only.
   * - Figures of SR-3
     - Arithmetic on the figures that the case states.
     - 1 pA for 5 ms on 5 fF gives 1 V, and 10 fC over 10 ns gives 1 uA.
   * - Chain of R under slow clock edges (SR-4)
     - ``bash benches/probes/run_chain_r_edges.sh``, a three-slice chain of the schematic of R at tt, 5 V, 25 C and 10 MHz with 0.1 pF on each Q, edges given as the full ramp of the clock source. The waveforms of the 12 ns run and the readings of the 2 ns run were printed and read against the counts.
     - Wrong bits out of 45 are 0 at 2, 5, 8 and 10 ns, 6 at 11 and 12 ns and 14 at 15 and 25 ns. The first wrong bit is in slice 1 at cycle 3 in every failing run.
   * - Readings of I and II (DR-1, DR-2, SR-2)
     - ``make readings``, the slice benches on every reading of I and II at the study's sizing and on R at the four CI corners without mismatch, with width sweeps of i_a and ii_one at tt_025C_5v00. The tables are in doc/readings_figures.rst.
     - No reading of I or II meets shift, retention and agreement at all four corners. Circuit II shifts every bit with 25 ns edges at every corner, circuit R loses 14 of 45 at the 5 V corners, and every reading of I loses bits.
   * - Seeds of I and II (DR-21, SR-2)
     - ``make seeds``, the least-change search over every reading of I and II, 236 bench runs in 17.2 minutes on 8 cores. The tables are in doc/readings_figures.rst and the findings in doc/readings.rst, Section 5.
     - No drawable candidate of any reading meets agreement at every corner. The seeds are i_a with all four keepers at 2.42 um and ii_one at the study's sizing, each of which shifts and holds in every run at the four corners and the 8 mismatch samples.
   * - Chain of I at cold 3 V corners
     - ``make cold``, signoff/sweep5v_cold.toml
     - With a study-sized XN4, I lost every 1 and failed retention at ss_025C_3v00, tt_n40C_3v30 and ss_n40C_3v00. With XN4 0.42 um wide and 1.46 um long both rows pass.
   * - Chain of II, cold 3 V
     - ``make cold``, signoff/sweep5v_cold.toml
     - Short N1 and N3 lost 14 bits at ss_n40C_3v00, N3 alone at 1.46 um failed in the next master, and both at 1.46 um with N3 0.63 um wide shift every bit.
   * - Liberty limits of I's chain
     - ``signoff sim signoff/sweep5v.toml limit_i``, rows limit_light_i and limit_heavy_i
     - Searched with 0.1 pF alone, I's max_transition lost 6 bits with 0.005 pF at every CI corner. Searched at both ends of the load range, it is 0.26 to 0.31 of R's, and both rows pass.
   * - Setup and hold against D's slew
     - ``signoff sim`` of fast_data_CELL
     - Tied to CLK_N's slew, a 0.3 ns D failed hold in every cell. With its own axis that passes, but R and II fail between the two largest D slews.
   * - Edge shape and load
     - Copies of the limit and edges benches
     - RC-shaped edges of max_transition's 20 to 80% time shifted every cell. With 0.005 pF, R's, I's and II's 10 kHz edges at tt_025C_5v00 fell to 10.66, 3.27 and 34.82 ns.
   * - I's 25 ns levels at 3 V
     - tests/study/test_ramp_agreement.py, copies of slice_i
     - I's 25 ns dead band lies 0.34 and 0.23 of VPWR from the 250 us ramp's, against 0.16. Sizes that agree lost bits at ss_n40C_3v00.
   * - HVI and implant edges at the taps
     - A scratch KLayout check of the kit's periphery rules for 5 V devices on the eight built cells, tests/test_frame.py
     - On the cells of commit 9a1bc68 the P tap lay 0.125 um inside the HVI edge against 0.18 (hvdifftap.22), and the P row's PSDM ended 0.125 um from the N tap against 0.13 (psd.7), in every slice. On the cells drawn now both rules hold and every other rule of the check passes, with the N row unchanged.
   * - Integration method of the slice benches
     - Level runs of R, i_a, ii_one and ii_two at the corners and ramps where a first run had crossed mid-supply more than once, repeated with the trapezoidal rule, with Gear at default tolerances and with Gear at reltol = 1e-4 and trtol = 1, each with 250, 1000 and 2000 points per ramp. The waveforms around each crossing were printed and read.
     - The extra crossings with the trapezoidal rule were ringing after a flip, and those with Gear at default tolerances were jumps between states within one step. Gear at reltol = 1e-4 and trtol = 1 with 1000 points per ramp crossed once in every repeated case, and the benches use it.
   * - Characterisation of R (DR-17, SR-4)
     - ``make liberty``, the characteriser on build/extracted/sweep5v_flop_r.spice at the four CI corners with 8 jobs, then ``signoff run signoff/sweep5v.toml --only liberty,arcs``.
     - On R as the solvers draw it, with 0.005 pF and 0.15 pF on each Q, the longest good chain ramps are 11.55, 15.95, 36.52 and 49.00 ns at tt_025C_5v00, ss_100C_4v50, tt_025C_3v30 and ss_100C_3v00, and the liberty and arcs checks pass at every corner. Tables are in doc/characterisation_figures.rst.
   * - Placement and routing of R (DR-16, DR-18, DR-20)
     - ``make views``, then ``signoff run signoff/sweep5v.toml`` in full.
     - The placer and router end OPTIMAL after 2,878 and 268 of 400,000 conflicts. R uses 12 of 14 gate columns at a channel density of 4, its forward devices fold into two fingers each, and the slice is 7.20 um tall with an area of 110.59 um2. drc, lvs, pex, lef, original and logic pass on R and its array, and both spacing fault entries are caught.
   * - The corners that CI leaves out
     - ``make corners``, the characteriser at ff_n40C_5v50, ff_n40C_3v60, sf_025C_5v00 and fs_025C_5v00, checked by ``signoff run signoff/sweep5v_corners.toml --only liberty,arcs``.
     - With 0.005 pF and 0.15 pF on each Q, R's longest good chain ramps are 7.88, 23.30, 11.55 and 10.81 ns, and liberty (155 items) and arcs (414 items) pass over all eight corners for the three cells.
   * - The ss-left-out fault (DR-8)
     - tests/faults/ss_left_out.patch applied with ``patch -p1`` to a copy of the project with its built outputs, then ``make liberty``, ``signoff run --only liberty``, ``signoff run --only rebuilt`` and the corner test in the copy.
     - The copy's build/lib held only the two tt files, signoff liberty failed on the missing ss file, signoff rebuilt failed on lib/*.lib, and the corner test failed.

