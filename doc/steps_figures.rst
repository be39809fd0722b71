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
     - 13.1
     - 36.1
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 17.708 / 20.969
     - 0 / 6
     - 0 / 6
     - 12.2
     - 39.0
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 41.235 / 48.831
     - 0 / 12
     - 0 / 12
     - 12.4
     - 36.5
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 57.825 / 68.475
     - 0 / 6
     - 0 / 6
     - 14.7
     - 44.0
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 4.579 / 5.423
     - 0 / 12
     - 0 / 6
     - 10.6
     - 32.7
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 6.421 / 7.604
     - 0 / 6
     - 0 / 6
     - 11.9
     - 35.1
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 24.832 / 29.405
     - 0 / 6
     - 0 / 6
     - 11.8
     - 37.0
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 34.822 / 41.235
     - 0 / 6
     - 0 / 6
     - 12.9
     - 35.9
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 159.456 / 188.827
     - 0 / 2
     - 0 / 2
     - 17.5
     - 38.2
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 188.827 / 223.607
     - 0 / 2
     - 0 / 2
     - 17.9
     - 38.1
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 439.714 / 520.705
     - 0 / 3
     - 0 / 5
     - 14.1
     - 32.5
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 439.714 / 520.705
     - 0 / 2
     - 0 / 2
     - 17.1
     - 35.5
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.163 / 18.414
     - 0 / 12
     - 0 / 12
     - 15.9
     - 43.1
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 18.414 / 22.361
     - 0 / 6
     - 0 / 6
     - 13.7
     - 40.5
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 40.042 / 48.625
     - 0 / 12
     - 0 / 12
     - 14.5
     - 40.6
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 59.047 / 71.704
     - 0 / 12
     - 0 / 12
     - 16.0
     - 45.5
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 3.894 / 4.729
     - 0 / 6
     - 0 / 6
     - 13.4
     - 38.5
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 5.742 / 6.973
     - 0 / 3
     - 0 / 3
     - 11.4
     - 33.6
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 22.361 / 27.154
     - 0 / 6
     - 0 / 6
     - 12.2
     - 32.5
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 40.042 / 48.625
     - 0 / 6
     - 0 / 6
     - 11.8
     - 32.4
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 155.924 / 189.346
     - 0 / 2
     - 0 / 2
     - 17.2
     - 34.4
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 189.346 / 229.931
     - 0 / 2
     - 0 / 2
     - 14.8
     - 36.7
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 13.9
     - 32.1
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 411.743 / 499.999
     - 0 / 2
     - 0 / 0
     - 10.7
     - 34.9
     - no
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 11.9
     - 42.5
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 11.8
     - 49.0
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 10.0
     - 44.1
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 9.3
     - 43.6
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 2.734 / 3.343
     - 0 / 6
     - 0 / 6
     - 8.2
     - 34.0
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 1.828 / 2.236
     - 0 / 6
     - 0 / 6
     - 6.6
     - 31.3
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 5.0
     - 31.8
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 4.3
     - 28.6
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 9.6
     - 29.4
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 9.2
     - 32.6
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 5.1
     - 27.7
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 4.4
     - 24.0
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.219 / 15.953
     - 0 / 6
     - 0 / 6
     - 12.8
     - 33.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_4v50
     - 20.359 / 21.094
     - 0 / 6
     - 0 / 6
     - 12.0
     - 36.0
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_3v30
     - 43.125 / 43.859
     - 0 / 6
     - 0 / 6
     - 10.5
     - 41.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 12.0
     - 42.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_5v00
     - 4.203 / 4.938
     - 0 / 6
     - 0 / 6
     - 12.2
     - 34.4
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_4v50
     - 6.406 / 7.141
     - 0 / 6
     - 0 / 6
     - 12.9
     - 29.7
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_3v30
     - 26.234 / 26.969
     - 0 / 3
     - 0 / 0
     - 12.4
     - 35.2
     - no
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_3v00
     - 39.453 / 40.188
     - 0 / 6
     - 0 / 6
     - 9.7
     - 32.9
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 11.6
     - 31.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 11.6
     - 32.4
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 11.4
     - 27.1
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 10.1
     - 29.2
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
     - 24 of 24
     - 166.2
     - 440.5
     - 2 us, 1/50 of the period
   * - 1 MHz
     - 23 of 24
     - 165.7
     - 444.7
     - 1000 ps, 1/1000 of the period
   * - 100 MHz
     - 24 of 24
     - 95.5
     - 418.7
     - 200 ps, 1/50 of the period
   * - 10 MHz, max_transition
     - 23 of 24
     - 139.0
     - 406.1
     - 100 ps, 1/1000 of the period
