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
     - 9.4
     - 24.0
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 17.708 / 20.969
     - 0 / 6
     - 0 / 6
     - 8.0
     - 25.0
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 41.235 / 48.831
     - 0 / 12
     - 0 / 12
     - 8.5
     - 19.6
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 57.825 / 68.475
     - 0 / 6
     - 0 / 6
     - 8.4
     - 23.4
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 9.005 / 10.663
     - 3 / 6
     - 0 / 6
     - 6.7
     - 23.3
     - no
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 12.628 / 14.953
     - 0 / 6
     - 0 / 6
     - 7.1
     - 21.5
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 29.405 / 34.822
     - 0 / 6
     - 0 / 6
     - 4.4
     - 12.1
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 48.831 / 57.825
     - 0 / 6
     - 0 / 6
     - 7.4
     - 14.1
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 159.456 / 188.827
     - 0 / 6
     - 0 / 6
     - 11.4
     - 21.3
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 616.614 / 730.188
     - 0 / 6
     - 0 / 6
     - 12.6
     - 22.4
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 2823.619 / 3343.701
     - 0 / 0
     - 0 / 3
     - 12.7
     - 21.9
     - no
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 10918.861 / 12930.007
     - 0 / 0
     - 0 / 2
     - 9.6
     - 17.5
     - no
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.163 / 18.414
     - 0 / 12
     - 0 / 12
     - 10.0
     - 26.7
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 18.414 / 22.361
     - 0 / 6
     - 0 / 6
     - 10.6
     - 31.9
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 40.042 / 48.625
     - 0 / 12
     - 0 / 12
     - 10.7
     - 28.5
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 59.047 / 71.704
     - 0 / 12
     - 0 / 12
     - 10.1
     - 26.7
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 10.283 / 12.487
     - 0 / 6
     - 0 / 6
     - 5.0
     - 17.8
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 12.487 / 15.163
     - 0 / 6
     - 0 / 6
     - 6.0
     - 16.0
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 32.974 / 40.042
     - 0 / 6
     - 0 / 6
     - 4.3
     - 15.4
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 48.625 / 59.047
     - 0 / 6
     - 0 / 6
     - 4.2
     - 12.7
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 155.924 / 189.346
     - 0 / 6
     - 0 / 6
     - 8.9
     - 18.4
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 6.8
     - 16.8
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 5.7
     - 14.7
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 5.4
     - 14.3
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 8.9
     - 24.0
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 10.5
     - 21.4
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 7.7
     - 24.2
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 6.4
     - 32.1
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.9
     - 18.0
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 4.088 / 4.999
     - 0 / 16
     - 0 / 16
     - 2.7
     - 17.9
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 1.000 / 1.223
     - 0 / 0
     - 0 / 1
     - 4.3
     - 17.9
     - no
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 1.8
     - 17.5
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.8
     - 13.0
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.4
     - 12.7
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.2
     - 12.7
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 2.236 / 2.734
     - 0 / 16
     - 0 / 16
     - 2.5
     - 12.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_5v00
     - 11.547 / 12.281
     - 0 / 6
     - 0 / 6
     - 8.5
     - 40.0
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_4v50
     - 15.953 / 16.688
     - 0 / 6
     - 0 / 6
     - 9.8
     - 42.9
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_3v30
     - 36.516 / 37.250
     - 0 / 6
     - 0 / 6
     - 7.6
     - 44.3
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 13.2
     - 51.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_5v00
     - 3.469 / 4.203
     - 0 / 6
     - 0 / 6
     - 8.0
     - 27.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_4v50
     - 4.938 / 5.672
     - 0 / 6
     - 0 / 6
     - 8.3
     - 24.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_3v30
     - 9.344 / 10.078
     - 0 / 6
     - 0 / 6
     - 8.4
     - 19.0
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_3v00
     - 14.484 / 15.219
     - 0 / 6
     - 0 / 6
     - 6.8
     - 18.5
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 40.188 / 40.922
     - 0 / 6
     - 0 / 6
     - 9.9
     - 29.7
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 13.5
     - 32.7
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 11.6
     - 32.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 10.0
     - 29.7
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
     - 21 of 24
     - 106.3
     - 246.1
     - 100 ns, 1/1000 of the period
   * - 1 MHz
     - 24 of 24
     - 87.7
     - 240.0
     - 20 ns, 1/50 of the period
   * - 100 MHz
     - 23 of 24
     - 58.9
     - 224.1
     - 10 ps, 1/1000 of the period
   * - 10 MHz, max_transition
     - 24 of 24
     - 115.6
     - 393.0
     - 2 ns, 1/50 of the period
