.. Written by python3 -m sweepflop.steps compare (make steps) from the runs under build/steps/compare;
.. change sweepflop/steps.py or rerun make steps, not this file.

The first table gives, for each search, cell and corner, the two ramps that were run, the bits
lost at each with the largest time step at a fiftieth and at a thousandth of the period, and
the CPU seconds of each pair of runs. A row is alike where each ramp passes at both steps or
fails at both. Where a search found no bracket, its two ends were run.

.. list-table::
   :header-rows: 1

   * - Search
     - Cell
     - Corner
     - Ramps (ns)
     - Bits lost at 1/50
     - Bits lost at 1/1000
     - CPU s at 1/50
     - CPU s at 1/1000
     - Alike
   * - 10 kHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 14.953 / 17.708
     - 0 / 6
     - 0 / 6
     - 11.2
     - 36.7
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 17.708 / 20.969
     - 0 / 6
     - 0 / 6
     - 10.0
     - 31.5
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 41.235 / 48.831
     - 0 / 12
     - 0 / 12
     - 10.4
     - 31.5
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 57.825 / 68.475
     - 0 / 6
     - 0 / 6
     - 9.3
     - 31.1
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 4.579 / 5.423
     - 0 / 12
     - 0 / 6
     - 10.5
     - 32.4
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 6.421 / 7.604
     - 0 / 6
     - 0 / 6
     - 8.9
     - 33.9
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 24.832 / 29.405
     - 0 / 6
     - 0 / 6
     - 11.5
     - 35.6
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 34.822 / 41.235
     - 0 / 6
     - 0 / 6
     - 12.0
     - 34.9
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.163 / 18.414
     - 0 / 12
     - 0 / 12
     - 16.8
     - 45.4
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 18.414 / 22.361
     - 0 / 6
     - 0 / 6
     - 14.3
     - 42.6
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 40.042 / 48.625
     - 0 / 12
     - 0 / 12
     - 14.3
     - 43.0
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 59.047 / 71.704
     - 0 / 12
     - 0 / 12
     - 13.1
     - 40.2
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 3.894 / 4.729
     - 0 / 6
     - 0 / 6
     - 11.7
     - 30.8
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 5.742 / 6.973
     - 0 / 3
     - 0 / 3
     - 10.1
     - 36.0
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 22.361 / 27.154
     - 0 / 6
     - 0 / 6
     - 11.4
     - 32.6
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 40.042 / 48.625
     - 0 / 6
     - 0 / 6
     - 12.0
     - 31.8
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 12.4
     - 38.9
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 10.7
     - 38.0
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 10.3
     - 39.9
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 8.9
     - 41.4
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 2.734 / 3.343
     - 0 / 6
     - 0 / 6
     - 8.2
     - 33.8
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 1.828 / 2.236
     - 0 / 6
     - 0 / 6
     - 6.8
     - 34.6
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 5.1
     - 30.7
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 4.0
     - 34.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.219 / 15.953
     - 0 / 6
     - 0 / 6
     - 15.8
     - 42.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_4v50
     - 20.359 / 21.094
     - 0 / 6
     - 0 / 6
     - 14.7
     - 44.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_3v30
     - 43.125 / 43.859
     - 0 / 6
     - 0 / 6
     - 13.3
     - 48.3
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 13.0
     - 44.3
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_5v00
     - 4.203 / 4.938
     - 0 / 6
     - 0 / 6
     - 9.5
     - 31.3
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_4v50
     - 6.406 / 7.141
     - 0 / 6
     - 0 / 6
     - 11.2
     - 36.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_3v30
     - 26.234 / 26.969
     - 0 / 3
     - 0 / 0
     - 13.0
     - 35.0
     - no
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_3v00
     - 39.453 / 40.188
     - 0 / 6
     - 0 / 6
     - 10.7
     - 35.0
     - yes

The second table gives the largest time step that each search takes by the rule of
sweepflop/steps.py, and the CPU seconds of all its runs at each step.

.. list-table::
   :header-rows: 1

   * - Search
     - Ramps alike
     - CPU s at 1/50
     - CPU s at 1/1000
     - Largest time step
   * - 10 kHz
     - 16 of 16
     - 83.8
     - 267.5
     - 2 us, 1/50 of the period
   * - 1 MHz
     - 16 of 16
     - 103.7
     - 302.3
     - 20 ns, 1/50 of the period
   * - 100 MHz
     - 16 of 16
     - 66.5
     - 292.0
     - 200 ps, 1/50 of the period
   * - 10 MHz, max_transition
     - 15 of 16
     - 101.2
     - 317.4
     - 100 ps, 1/1000 of the period
