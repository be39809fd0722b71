.. Written by python3 -m sweepflop.readings from the runs under build/readings;
.. change the generator or rerun make readings, not this file.

Reading r, flop_r.cdl, 18 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_r for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 14
     - 1
     - 2.09
     - 1.82
     - 1.74
     - 1.93
     - -0.11
     - -0.24
     - 0.026
   * - ss_100C_4v50
     - 0
     - 14
     - 1
     - 1.97
     - 1.70
     - 1.56
     - 1.84
     - -0.15
     - -0.24
     - 0.021
   * - tt_025C_3v30
     - 0
     - 0
     - 1
     - 1.48
     - 1.33
     - 1.13
     - 1.24
     - 0.09
     - -0.13
     - 0.068
   * - ss_100C_3v00
     - 0
     - 0
     - 1
     - 1.43
     - 1.29
     - 1.01
     - 1.12
     - 0.16
     - -0.13
     - 0.099
   * - Study, 2 um
     -
     -
     -
     - 2.70
     - 2.80
     - 2.06
     - 2.13
     -
     -
     -

Every binding figure is met at every CI corner.

Reading i_a, flop_i.cdl, 14 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_i for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 6
     - 1
     - 4.11
     - 1.53
     - 0.00
     - 2.28
     - -0.75
     - n/m
     - n/m
   * - ss_100C_4v50
     - 0
     - 6
     - 1
     - 3.82
     - 1.49
     - 0.00
     - 2.34
     - -0.85
     - n/m
     - n/m
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 3.14
     - 1.22
     - 9.90
     - 9.90
     - -8.68
     - n/m
     - n/m
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.95
     - 1.20
     - 9.00
     - 9.00
     - -7.80
     - n/m
     - n/m
   * - Study, 2 um
     -
     -
     -
     - 4.06
     - 4.73
     - 1.00
     - 0.70
     -
     -
     -

Binding misses: agreement_frac at tt_025C_5v00, agreement_frac at ss_100C_4v50, shift_errors at tt_025C_3v30, held at tt_025C_3v30, agreement_frac at tt_025C_3v30, shift_errors at ss_100C_3v00, held at ss_100C_3v00, agreement_frac at ss_100C_3v00.

The runs reported the following.

- tt_025C_5v00: the levels have not settled at a 2500 us ramp: slave_high moved 0.537 V against 0.02 V
- ss_100C_4v50: the levels have not settled at a 2500 us ramp: slave_high moved 0.401 V against 0.02 V
- tt_025C_3v30: the levels have not settled at a 2500 us ramp: slave_high moved 9.674 V against 0.02 V
- tt_025C_3v30: hold_1low: v(x1.sa) is 2.28 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.30 V at 5500.0 ns
- ss_100C_3v00: the levels have not settled at a 2500 us ramp: slave_high moved 0.287 V against 0.02 V
- ss_100C_3v00: hold_1low: v(x1.sa) is 2.08 V at 5500.0 ns
- ss_100C_3v00: hold_1high: v(x1.sa) is 3.00 V at 5500.0 ns

Reading i_b, readings/flop_i_b.cdl, 14 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_i for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 21
     - 0
     - 3.18
     - 1.54
     - 15.00
     - 15.00
     - -13.46
     - n/m
     - n/m
   * - ss_100C_4v50
     - 0
     - 16
     - 0
     - 3.02
     - 1.52
     - 0.00
     - 1.67
     - -0.15
     - n/m
     - n/m
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 2.60
     - 1.31
     - 9.90
     - 9.90
     - -8.59
     - n/m
     - n/m
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.48
     - 1.25
     - 9.00
     - 9.00
     - -7.75
     - n/m
     - n/m
   * - Study, 2 um
     -
     -
     -
     - 4.06
     - 4.73
     - 1.00
     - 0.70
     -
     -
     -

Binding misses: held at tt_025C_5v00, agreement_frac at tt_025C_5v00, held at ss_100C_4v50, agreement_frac at ss_100C_4v50, shift_errors at tt_025C_3v30, held at tt_025C_3v30, agreement_frac at tt_025C_3v30, shift_errors at ss_100C_3v00, held at ss_100C_3v00, agreement_frac at ss_100C_3v00.

The runs reported the following.

- tt_025C_5v00: the levels have not settled at a 2500 us ramp: master_high moved 1.108 V against 0.02 V
- tt_025C_5v00: hold_0high: static supply current 9744.8 nA
- tt_025C_5v00: hold_1low: v(q1) leaves its rail, 4.49 V at 5705.1 ns
- tt_025C_5v00: hold_1high: static supply current 9144.5 nA
- ss_100C_4v50: the levels have not settled at a 2500 us ramp: master_high moved 0.816 V against 0.02 V
- ss_100C_4v50: hold_0high: static supply current 4778.2 nA
- ss_100C_4v50: hold_1low: v(q1) leaves its rail, 4.05 V at 5705.1 ns
- ss_100C_4v50: hold_1high: static supply current 4377.8 nA
- tt_025C_3v30: the levels have not settled at a 2500 us ramp: master_high moved 0.948 V against 0.02 V
- tt_025C_3v30: hold_0low: v(x1.ma) is 3.30 V at 5600.0 ns
- tt_025C_3v30: hold_0high: static supply current 697.5 nA
- tt_025C_3v30: hold_1low: v(x1.sb) is 2.25 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.77 V at 5500.0 ns
- ss_100C_3v00: the levels have not settled at a 2500 us ramp: master_high moved 0.906 V against 0.02 V
- ss_100C_3v00: hold_0low: v(x1.ma) is 3.00 V at 5600.0 ns
- ss_100C_3v00: hold_0high: static supply current 391.1 nA
- ss_100C_3v00: hold_1low: v(x1.sb) is 2.04 V at 5500.0 ns
- ss_100C_3v00: hold_1high: v(x1.sa) is 3.45 V at 5500.0 ns

Reading i_c, readings/flop_i_c.cdl, 14 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_i for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 20
     - 0
     - 4.11
     - 1.44
     - 0.00
     - 1.55
     - -0.11
     - n/m
     - n/m
   * - ss_100C_4v50
     - 0
     - 20
     - 0
     - 3.82
     - 1.41
     - 0.00
     - 1.54
     - -0.13
     - n/m
     - n/m
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 3.14
     - 1.01
     - 9.90
     - 9.90
     - -8.89
     - n/m
     - n/m
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.95
     - 0.99
     - 9.00
     - 9.00
     - -8.01
     - n/m
     - n/m
   * - Study, 2 um
     -
     -
     -
     - 4.06
     - 4.73
     - 1.00
     - 0.70
     -
     -
     -

Binding misses: held at tt_025C_5v00, agreement_frac at tt_025C_5v00, held at ss_100C_4v50, agreement_frac at ss_100C_4v50, shift_errors at tt_025C_3v30, held at tt_025C_3v30, agreement_frac at tt_025C_3v30, shift_errors at ss_100C_3v00, held at ss_100C_3v00, agreement_frac at ss_100C_3v00.

The runs reported the following.

- tt_025C_5v00: v(x1.m) in levels_2500us.txt crosses mid-supply 2 times between 2500300.0 and 7500700.0 ns
- tt_025C_5v00: hold_0low: v(x1.ma) is 5.44 V at 5500.0 ns
- tt_025C_5v00: hold_0high: v(x1.sb) is -0.35 V at 5500.0 ns
- tt_025C_5v00: hold_1low: v(x1.ma) is -0.37 V at 5500.0 ns
- tt_025C_5v00: hold_1high: v(x1.sa) is 5.25 V at 5500.0 ns
- ss_100C_4v50: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 250300.0 and 750700.0 ns
- ss_100C_4v50: hold_0low: v(x1.ma) is 4.97 V at 5500.0 ns
- ss_100C_4v50: hold_0high: v(x1.sb) is -0.36 V at 5500.0 ns
- ss_100C_4v50: hold_1low: v(x1.ma) is -0.34 V at 5500.0 ns
- ss_100C_4v50: hold_1high: v(x1.sa) is 4.68 V at 5500.0 ns
- tt_025C_3v30: v(x1.m) in levels_2500us.txt crosses mid-supply 2 times between 2500300.0 and 7500700.0 ns
- tt_025C_3v30: hold_0low: v(x1.ma) is 3.74 V at 5500.0 ns
- tt_025C_3v30: hold_0high: v(x1.sb) is -0.35 V at 5500.0 ns
- tt_025C_3v30: hold_1low: v(x1.ma) is -0.37 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.52 V at 5500.0 ns
- ss_100C_3v00: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 250300.0 and 750700.0 ns
- ss_100C_3v00: hold_0low: v(x1.ma) is 3.46 V at 5500.0 ns
- ss_100C_3v00: hold_0high: v(x1.sb) is -0.36 V at 5500.0 ns
- ss_100C_3v00: hold_1low: v(x1.ma) is -0.34 V at 5500.0 ns
- ss_100C_3v00: hold_1high: v(x1.sa) is 3.15 V at 5500.0 ns

Reading ii_one, readings/flop_ii_one.cdl, 16 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_ii for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 0
     - 1
     - 4.10
     - 1.92
     - 1.68
     - 1.21
     - 0.25
     - n/m
     - n/m
   * - ss_100C_4v50
     - 0
     - 0
     - 1
     - 3.82
     - 1.83
     - 1.50
     - 0.99
     - 0.34
     - n/m
     - n/m
   * - tt_025C_3v30
     - 0
     - 0
     - 1
     - 3.14
     - 1.49
     - 1.08
     - 0.42
     - 0.41
     - n/m
     - n/m
   * - ss_100C_3v00
     - 0
     - 0
     - 1
     - 2.95
     - 1.44
     - 0.96
     - 0.00
     - 0.48
     - n/m
     - n/m
   * - Study, 2 um
     -
     -
     -
     - 4.50
     - 4.76
     - 0.30
     - 0.00
     -
     -
     -

Binding misses: agreement_frac at tt_025C_5v00, agreement_frac at ss_100C_4v50, agreement_frac at tt_025C_3v30, agreement_frac at ss_100C_3v00.

The runs reported the following.

- tt_025C_5v00: the levels have not settled at a 2500 us ramp: master_high moved 0.076 V against 0.02 V
- ss_100C_4v50: the levels have not settled at a 2500 us ramp: master_high moved 0.123 V against 0.02 V
- tt_025C_3v30: the levels have not settled at a 2500 us ramp: slave_low moved 0.240 V against 0.02 V
- ss_100C_3v00: the levels have not settled at a 2500 us ramp: master_high moved 0.096 V against 0.02 V

Reading ii_two, flop_ii.cdl, 18 transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives every figure of bench slice_ii for this reading at each CI corner, with the study's levels at 5 V below it as 2 um context.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Master, D up
     - Master, D down
     - Slave, Q up
     - Slave, Q down
     - Dead band
     - Static band
     - Agreement
   * - tt_025C_5v00
     - 0
     - 0
     - 1
     - 2.15
     - 2.15
     - 1.66
     - 1.20
     - 0.49
     - -0.01
     - 0.100
   * - ss_100C_4v50
     - 0
     - 0
     - 1
     - 2.03
     - 2.03
     - 1.48
     - 0.98
     - 0.55
     - -0.01
     - 0.125
   * - tt_025C_3v30
     - 0
     - 0
     - 1
     - 1.52
     - 1.51
     - 1.06
     - 0.43
     - 0.45
     - n/m
     - n/m
   * - ss_100C_3v00
     - 0
     - 0
     - 1
     - 1.50
     - 1.47
     - 0.93
     - 0.00
     - 0.53
     - -0.00
     - 0.179
   * - Study, 2 um
     -
     -
     -
     - 4.50
     - 4.76
     - 0.30
     - 0.00
     -
     -
     -

Binding misses: agreement_frac at tt_025C_3v30, agreement_frac at ss_100C_3v00.

The runs reported the following.

- tt_025C_3v30: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 750700.0 and 1251200.0 ns

Width sweep of reading i_a at tt_025C_5v00
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the chain errors and retention with one device group's width changed from the seed and every other width at the seed.

.. list-table::
   :header-rows: 1

   * - Group
     - W (um)
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
   * - wkeep
     - 0.42
     - 0
     - 6
     - 1
   * - wkeep
     - 0.50
     - 0
     - 6
     - 1
   * - wkeep
     - 0.60
     - 21
     - 21
     - 0
   * - wkeep
     - 0.70
     - 21
     - 21
     - 0
   * - wkeep
     - 0.84
     - 21
     - 21
     - 0
   * - wkeep
     - 1.26
     - 21
     - 21
     - 0
   * - wkeep
     - 1.68
     - 21
     - 21
     - 0
   * - wkeep
     - 2.52
     - 21
     - 21
     - 0
   * - wkeep
     - 3.36
     - 21
     - 21
     - 0
   * - wpass
     - 0.42
     - 21
     - 21
     - 0
   * - wpass
     - 0.50
     - 21
     - 21
     - 0
   * - wpass
     - 0.60
     - 21
     - 21
     - 0
   * - wpass
     - 0.70
     - 0
     - 6
     - 1
   * - wpass
     - 0.84
     - 0
     - 6
     - 1
   * - wpass
     - 1.26
     - 0
     - 6
     - 1
   * - wpass
     - 1.68
     - 0
     - 6
     - 1
   * - wpass
     - 2.52
     - 0
     - 16
     - 1
   * - wpass
     - 3.36
     - 0
     - 17
     - 1

Width sweep of reading ii_two at tt_025C_5v00
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the chain errors and retention with one device group's width changed from the seed and every other width at the seed.

.. list-table::
   :header-rows: 1

   * - Group
     - W (um)
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
   * - wkeep
     - 0.42
     - 0
     - 0
     - 1
   * - wkeep
     - 0.50
     - 0
     - 0
     - 1
   * - wkeep
     - 0.60
     - 21
     - 21
     - 1
   * - wkeep
     - 0.70
     - 21
     - 21
     - 1
   * - wkeep
     - 0.84
     - 21
     - 21
     - 1
   * - wkeep
     - 1.26
     - 21
     - 21
     - 0
   * - wkeep
     - 1.68
     - 21
     - 21
     - 0
   * - wkeep
     - 2.52
     - 21
     - 21
     - 0
   * - wkeep
     - 3.36
     - 21
     - 21
     - 0
   * - wpass
     - 0.42
     - 0
     - 0
     - 1
   * - wpass
     - 0.50
     - 0
     - 0
     - 1
   * - wpass
     - 0.60
     - 0
     - 0
     - 1
   * - wpass
     - 0.70
     - 0
     - 0
     - 1
   * - wpass
     - 0.84
     - 0
     - 0
     - 1
   * - wpass
     - 1.26
     - 0
     - 0
     - 1
   * - wpass
     - 1.68
     - 0
     - 0
     - 1
   * - wpass
     - 2.52
     - 0
     - 0
     - 1
   * - wpass
     - 3.36
     - 0
     - 0
     - 1
