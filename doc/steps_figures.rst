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
     - 6.5
     - 22.9
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 17.708 / 20.969
     - 0 / 6
     - 0 / 6
     - 6.5
     - 22.6
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 41.235 / 48.831
     - 0 / 12
     - 0 / 12
     - 7.5
     - 19.5
     - yes
   * - 10 kHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 57.825 / 68.475
     - 0 / 6
     - 0 / 6
     - 7.3
     - 19.5
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 9.005 / 10.663
     - 3 / 6
     - 0 / 6
     - 3.8
     - 13.2
     - no
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 12.628 / 14.953
     - 0 / 6
     - 0 / 6
     - 4.7
     - 15.0
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 29.405 / 34.822
     - 0 / 6
     - 0 / 6
     - 4.9
     - 17.0
     - yes
   * - 10 kHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 48.831 / 57.825
     - 0 / 6
     - 0 / 6
     - 5.0
     - 13.5
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 159.456 / 188.827
     - 0 / 6
     - 0 / 6
     - 8.2
     - 16.6
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 616.614 / 730.188
     - 0 / 6
     - 0 / 6
     - 8.8
     - 17.7
     - yes
   * - 10 kHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 2823.619 / 3343.701
     - 0 / 0
     - 0 / 3
     - 10.3
     - 17.9
     - no
   * - 10 kHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 10918.861 / 12930.007
     - 0 / 0
     - 0 / 2
     - 9.0
     - 17.2
     - no
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.163 / 18.414
     - 0 / 12
     - 0 / 12
     - 7.6
     - 17.8
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 18.414 / 22.361
     - 0 / 6
     - 0 / 6
     - 5.8
     - 15.8
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 40.042 / 48.625
     - 0 / 12
     - 0 / 12
     - 6.8
     - 16.9
     - yes
   * - 1 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 59.047 / 71.704
     - 0 / 12
     - 0 / 12
     - 6.5
     - 17.6
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 10.283 / 12.487
     - 0 / 6
     - 0 / 6
     - 4.4
     - 12.4
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 12.487 / 15.163
     - 0 / 6
     - 0 / 6
     - 6.2
     - 16.2
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 32.974 / 40.042
     - 0 / 6
     - 0 / 6
     - 4.7
     - 12.3
     - yes
   * - 1 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 48.625 / 59.047
     - 0 / 6
     - 0 / 6
     - 4.2
     - 10.6
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 155.924 / 189.346
     - 0 / 6
     - 0 / 6
     - 7.1
     - 14.8
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 6.1
     - 15.4
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 6.3
     - 15.2
     - yes
   * - 1 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 1.000 / 499.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 5.3
     - 14.2
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 5.5
     - 19.2
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 4.8
     - 17.4
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 6.1
     - 18.3
     - yes
   * - 100 MHz
     - sweep5v_flop_r
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 4.9
     - 24.4
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.3
     - 15.1
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_4v50
     - 4.088 / 4.999
     - 0 / 16
     - 0 / 16
     - 2.6
     - 14.3
     - yes
   * - 100 MHz
     - sweep5v_flop_i
     - tt_025C_3v30
     - 1.000 / 1.223
     - 0 / 0
     - 0 / 1
     - 2.2
     - 11.7
     - no
   * - 100 MHz
     - sweep5v_flop_i
     - ss_100C_3v00
     - 1.000 / 4.999, the ends, as the shortest edge fails
     - 21 / 21
     - 21 / 21
     - 1.5
     - 11.2
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.9
     - 13.1
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.4
     - 12.8
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 1.000 / 4.999, the ends, as the top edge shifts
     - 0 / 0
     - 0 / 0
     - 3.6
     - 13.3
     - yes
   * - 100 MHz
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 2.236 / 2.734
     - 0 / 16
     - 0 / 16
     - 2.6
     - 13.9
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_5v00
     - 15.219 / 15.953
     - 0 / 6
     - 0 / 6
     - 8.9
     - 20.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_4v50
     - 20.359 / 21.094
     - 0 / 6
     - 0 / 6
     - 6.0
     - 18.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - tt_025C_3v30
     - 43.125 / 43.859
     - 0 / 6
     - 0 / 6
     - 5.6
     - 21.9
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_r
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 5.8
     - 20.6
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_5v00
     - 10.078 / 10.812
     - 0 / 6
     - 0 / 6
     - 3.9
     - 11.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_4v50
     - 14.484 / 15.219
     - 0 / 6
     - 0 / 6
     - 3.6
     - 13.0
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - tt_025C_3v30
     - 32.844 / 33.578
     - 0 / 6
     - 0 / 6
     - 4.7
     - 13.7
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_i
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 3.5
     - 12.3
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_5v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 5.2
     - 14.2
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_4v50
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 5.1
     - 13.5
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - tt_025C_3v30
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 5.2
     - 14.8
     - yes
   * - 10 MHz, max_transition
     - sweep5v_flop_ii
     - ss_100C_3v00
     - 2.000 / 49.000, the ends, as the top ramp of 49 ns shifts
     - 0 / 0
     - 0 / 0
     - 5.0
     - 14.0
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
     - 82.5
     - 212.6
     - 100 ns, 1/1000 of the period
   * - 1 MHz
     - 24 of 24
     - 71.0
     - 179.3
     - 20 ns, 1/50 of the period
   * - 100 MHz
     - 23 of 24
     - 44.3
     - 184.6
     - 10 ps, 1/1000 of the period
   * - 10 MHz, max_transition
     - 24 of 24
     - 62.6
     - 188.3
     - 2 ns, 1/50 of the period
