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
     - -25.00
     - 3.000
   * - ss_100C_4v50
     - 0
     - 6
     - 1
     - 3.82
     - 1.49
     - 0.00
     - 2.34
     - -0.85
     - -22.50
     - 3.000
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 3.14
     - 1.22
     - 9.90
     - 9.90
     - -8.68
     - -16.50
     - 3.000
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.95
     - 1.20
     - 9.00
     - 9.00
     - -7.80
     - -15.00
     - 3.000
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

- tt_025C_5v00: quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.537 V against 0.02 V
- ss_100C_4v50: quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.401 V against 0.02 V
- tt_025C_3v30: quasi-static levels: slave_high, slave_low never switches on the 2.5 us ramp
- tt_025C_3v30: hold_1low: v(x1.sa) is 2.28 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.30 V at 5500.0 ns
- ss_100C_3v00: quasi-static levels: slave_high, slave_low never switches on the 2.5 us ramp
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
     - -25.00
     - 3.000
   * - ss_100C_4v50
     - 0
     - 16
     - 0
     - 3.02
     - 1.52
     - 0.00
     - 1.67
     - -0.15
     - -22.50
     - 3.000
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 2.60
     - 1.31
     - 9.90
     - 9.90
     - -8.59
     - -16.50
     - 3.000
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.48
     - 1.25
     - 9.00
     - 9.00
     - -7.75
     - -15.00
     - 3.000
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

- tt_025C_5v00: quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 1.108 V against 0.02 V
- tt_025C_5v00: hold_0high: static supply current 9744.8 nA
- tt_025C_5v00: hold_1low: v(q1) leaves its rail, 4.49 V at 5705.1 ns
- tt_025C_5v00: hold_1high: static supply current 9144.5 nA
- ss_100C_4v50: quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 0.816 V against 0.02 V
- ss_100C_4v50: hold_0high: static supply current 4778.2 nA
- ss_100C_4v50: hold_1low: v(q1) leaves its rail, 4.05 V at 5705.1 ns
- ss_100C_4v50: hold_1high: static supply current 4377.8 nA
- tt_025C_3v30: quasi-static levels: slave_high, slave_low never switches on the 2.5 us ramp
- tt_025C_3v30: hold_0low: v(x1.ma) is 3.30 V at 5600.0 ns
- tt_025C_3v30: hold_0high: static supply current 697.5 nA
- tt_025C_3v30: hold_1low: v(x1.sb) is 2.25 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.77 V at 5500.0 ns
- ss_100C_3v00: quasi-static levels: slave_high, slave_low never switches on the 2.5 us ramp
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
     - -25.00
     - 3.000
   * - ss_100C_4v50
     - 0
     - 20
     - 0
     - 3.82
     - 1.41
     - 0.00
     - 1.54
     - -0.13
     - -22.50
     - 3.000
   * - tt_025C_3v30
     - 21
     - 21
     - 0
     - 3.14
     - 1.01
     - 9.90
     - 9.90
     - -8.89
     - -16.50
     - 3.000
   * - ss_100C_3v00
     - 21
     - 21
     - 0
     - 2.95
     - 0.99
     - 9.00
     - 9.00
     - -8.01
     - -15.00
     - 3.000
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

- tt_025C_5v00: quasi-static levels: v(x1.m) in levels_2500us.txt crosses mid-supply 2 times between 2500300.0 and 7500700.0 ns
- tt_025C_5v00: hold_0low: v(x1.ma) is 5.44 V at 5500.0 ns
- tt_025C_5v00: hold_0high: v(x1.sb) is -0.35 V at 5500.0 ns
- tt_025C_5v00: hold_1low: v(x1.ma) is -0.37 V at 5500.0 ns
- tt_025C_5v00: hold_1high: v(x1.sa) is 5.25 V at 5500.0 ns
- ss_100C_4v50: quasi-static levels: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 250300.0 and 750700.0 ns
- ss_100C_4v50: hold_0low: v(x1.ma) is 4.97 V at 5500.0 ns
- ss_100C_4v50: hold_0high: v(x1.sb) is -0.36 V at 5500.0 ns
- ss_100C_4v50: hold_1low: v(x1.ma) is -0.34 V at 5500.0 ns
- ss_100C_4v50: hold_1high: v(x1.sa) is 4.68 V at 5500.0 ns
- tt_025C_3v30: quasi-static levels: v(x1.m) in levels_2500us.txt crosses mid-supply 2 times between 2500300.0 and 7500700.0 ns
- tt_025C_3v30: hold_0low: v(x1.ma) is 3.74 V at 5500.0 ns
- tt_025C_3v30: hold_0high: v(x1.sb) is -0.35 V at 5500.0 ns
- tt_025C_3v30: hold_1low: v(x1.ma) is -0.37 V at 5500.0 ns
- tt_025C_3v30: hold_1high: v(x1.sa) is 3.52 V at 5500.0 ns
- ss_100C_3v00: quasi-static levels: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 250300.0 and 750700.0 ns
- ss_100C_3v00: hold_0low: v(x1.ma) is 3.46 V at 5500.0 ns
- ss_100C_3v00: hold_0high: v(x1.sb) is -0.36 V at 5500.0 ns
- ss_100C_3v00: hold_1low: v(x1.ma) is -0.34 V at 5500.0 ns
- ss_100C_3v00: hold_1high: v(x1.sa) is 3.15 V at 5500.0 ns

Reading ii_one, flop_ii.cdl, 16 transistors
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
     - 4.10
     - 1.92
     - 1.68
     - 1.21
     - 0.25
     - -25.00
     - 3.000
   * - ss_100C_4v50
     - 0
     - 0
     - 1
     - 3.82
     - 1.83
     - 1.50
     - 0.99
     - 0.34
     - -22.50
     - 3.000
   * - tt_025C_3v30
     - 0
     - 0
     - 1
     - 3.14
     - 1.49
     - 1.08
     - 0.42
     - 0.41
     - -16.50
     - 3.000
   * - ss_100C_3v00
     - 0
     - 0
     - 1
     - 2.95
     - 1.44
     - 0.96
     - 0.00
     - 0.48
     - -15.00
     - 3.000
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

- tt_025C_5v00: quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 0.076 V against 0.02 V
- ss_100C_4v50: quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 0.123 V against 0.02 V
- tt_025C_3v30: quasi-static levels: the levels have not settled at a 2500 us ramp: slave_low moved 0.240 V against 0.02 V
- ss_100C_3v00: quasi-static levels: the levels have not settled at a 2500 us ramp: master_high moved 0.096 V against 0.02 V

Reading ii_two, readings/flop_ii_two.cdl, 18 transistors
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
     - -16.50
     - 3.000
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

- tt_025C_3v30: quasi-static levels: v(x1.m) in levels_250us.txt crosses mid-supply 2 times between 750700.0 and 1251200.0 ns

Width sweep of reading i_a at tt_025C_5v00
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the chain errors and retention with one device group's width changed from the study's sizing and every other width at the study's sizing.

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

Width sweep of reading ii_one at tt_025C_5v00
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the chain errors and retention with one device group's width changed from the study's sizing and every other width at the study's sizing.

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
     - 2
     - 1
   * - wkeep
     - 0.60
     - 21
     - 5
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
     - 6
     - 1
   * - wpass
     - 1.68
     - 0
     - 12
     - 1
   * - wpass
     - 2.52
     - 0
     - 16
     - 1
   * - wpass
     - 3.36
     - 0
     - 16
     - 1

.. Seeds of circuits I and II, written by python3 -m sweepflop.seeds
.. change the generator or rerun make seeds, not this part.

Seeds of circuits I and II
^^^^^^^^^^^^^^^^^^^^^^^^^^

The tables below were written by ``make seeds``, which took 17.2 minutes on 8 cores, with 236 bench runs made and 0 read again from earlier runs of the same inputs. Each corner's cell gives shift_errors, held and agreement_frac without mismatch, followed by the cause of a failed level measurement. A candidate that the placer did not prove to fit is listed with the solver's status and the gate columns that its devices cover in each row, before any diffusion break, and was not simulated. A placed one is listed with the last gate column of each row. The sampled column gives the worst of each figure over the 4 mismatch samples at each typical corner, where they were run.

Reading i_a
~~~~~~~~~~~

The table lists the candidates of reading i_a in the order they were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Gate area (um2)
     - Placement
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Sampled
   * - the study's sizing
     - +0.00
     - OPTIMAL, N 11 and P 11 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.537 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.401 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - overpowered keepers at 1.46 um
     - +0.81
     - OPTIMAL, N 12 and P 12 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.663 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.273 V)
     - 21/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.426 V)
     - 21/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.201 V)
     - not run
   * - overpowered keepers at 2.42 um
     - +1.61
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.722 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.197 V)
     - 21/1/3.000 (static levels unsettled at 2500 us, slave_high moved 2.119 V)
     - 21/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.186 V)
     - not run
   * - all keepers at 1.46 um
     - +1.61
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 2.615 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.612 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.074 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.427 V)
     - 21/0/3
   * - pass pair at 1.68 um
     - +1.68
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.561 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.916 V)
     - 21/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.406 V)
     - 21/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.196 V)
     - not run
   * - forward inverters at 2.52 um
     - +1.68
     - OPTIMAL, N 13 and P 12 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.367 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.584 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - all keepers at 2.42 um
     - +3.23
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.179 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.999 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.076 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.906 V)
     - 0/1/3
   * - forward inverters at 3.36 um
     - +3.36
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.204 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.553 V)
     - 21/0/3.000 (static v(q1) crosses 2 times on the 250 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, pass pair at 1.68 um
     - +2.49
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.697 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.206 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.480 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.153 V)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 2.52 um
     - +2.49
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.517 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.652 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 1.382 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.465 V)
     - not run
   * - overpowered keepers at 2.42 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.741 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.882 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.498 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.154 V)
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.568 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.334 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.323 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.433 V)
     - not run
   * - all keepers at 1.46 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.255 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.860 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.091 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.433 V)
     - not run
   * - all keepers at 1.46 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.162 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.494 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.071 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.332 V)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 3.36 um
     - +4.17
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.253 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.433 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.231 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 0.532 V)
     - not run
   * - all keepers at 2.42 um, pass pair at 1.68 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 2.52 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 3.36 um
     - +6.59
     - REFUSED, devices cover N 17 and P 17 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run

The first candidate of reading i_a that meets shift and retention but not agreement at every corner and sample is all keepers at 2.42 um.

Reading i_b
~~~~~~~~~~~

The table lists the candidates of reading i_b in the order they were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Gate area (um2)
     - Placement
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Sampled
   * - the study's sizing
     - +0.00
     - OPTIMAL, N 11 and P 11 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.108 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.816 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - overpowered keepers at 1.46 um
     - +0.81
     - OPTIMAL, N 12 and P 12 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.209 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.058 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.901 V)
     - not run
   * - overpowered keepers at 2.42 um
     - +1.61
     - OPTIMAL, N 13 and P 13 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.191 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.046 V)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.923 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.894 V)
     - not run
   * - all keepers at 1.46 um
     - +1.61
     - OPTIMAL, N 13 and P 13 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.035 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.802 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.716 V)
     - not run
   * - pass pair at 1.68 um
     - +1.68
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.038 V)
     - 0/0/3.000 (static v(q1) crosses 3 times on the 2500 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - forward inverters at 2.52 um
     - +1.68
     - OPTIMAL, N 13 and P 13 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.904 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.907 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static v(q1) crosses 2 times on the 25 us ramp)
     - not run
   * - all keepers at 2.42 um
     - +3.23
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.982 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.774 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.672 V)
     - not run
   * - forward inverters at 3.36 um
     - +3.36
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static v(q1) crosses 3 times on the 2500 us ramp)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.729 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static v(q1) crosses 2 times on the 25 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, pass pair at 1.68 um
     - +2.49
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.132 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.897 V)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.868 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.855 V)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 2.52 um
     - +2.49
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.893 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.886 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.718 V)
     - not run
   * - overpowered keepers at 2.42 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.123 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.941 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.865 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.844 V)
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.883 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.879 V)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.602 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.717 V)
     - not run
   * - all keepers at 1.46 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 14/0/3.000 (static levels unsettled at 2500 us, master_high moved 1.002 V)
     - 6/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.766 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.671 V)
     - not run
   * - all keepers at 1.46 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.747 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.693 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 3.36 um
     - +4.17
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.687 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.709 V)
     - 21/0/3.000 (static slave_high, slave_low never switches on the 2.5 us ramp)
     - 21/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.549 V)
     - not run
   * - all keepers at 2.42 um, pass pair at 1.68 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 2.52 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 3.36 um
     - +6.59
     - REFUSED, devices cover N 17 and P 17 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run

No candidate of reading i_b meets shift and retention at every corner and sample.

Reading i_c
~~~~~~~~~~~

The table lists the candidates of reading i_c in the order they were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Gate area (um2)
     - Placement
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Sampled
   * - the study's sizing
     - +0.00
     - OPTIMAL, N 10 and P 10 columns
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - not run
   * - overpowered keepers at 1.46 um
     - +0.81
     - OPTIMAL, N 12 and P 12 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.979 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.330 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - overpowered keepers at 2.42 um
     - +1.61
     - OPTIMAL, N 13 and P 13 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 1.057 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.334 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - all keepers at 1.46 um
     - +1.61
     - OPTIMAL, N 12 and P 12 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 1.083 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.856 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - pass pair at 1.68 um
     - +1.68
     - OPTIMAL, N 14 and P 14 columns
     - 6/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 18/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - not run
   * - forward inverters at 2.52 um
     - +1.68
     - OPTIMAL, N 12 and P 12 columns
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - not run
   * - all keepers at 2.42 um
     - +3.23
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 1.200 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.982 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - forward inverters at 3.36 um
     - +3.36
     - OPTIMAL, N 14 and P 14 columns
     - 6/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 21/0/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, pass pair at 1.68 um
     - +2.49
     - OPTIMAL, N 13 and P 13 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.871 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.321 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 2.52 um
     - +2.49
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 1.019 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.276 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.704 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - overpowered keepers at 2.42 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.986 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, master_high moved 0.321 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.733 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 1.083 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.207 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.742 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.457 V)
     - not run
   * - all keepers at 1.46 um, pass pair at 1.68 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 14/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.995 V)
     - 6/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.786 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - all keepers at 1.46 um, forward inverters at 2.52 um
     - +3.29
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.698 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.852 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 3.36 um
     - +4.17
     - OPTIMAL, N 14 and P 14 columns
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.409 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.445 V)
     - 0/0/3.000 (static levels unsettled at 2500 us, slave_high moved 0.552 V)
     - 0/0/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - not run
   * - all keepers at 2.42 um, pass pair at 1.68 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 2.52 um
     - +4.91
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 15 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 3.36 um
     - +6.59
     - REFUSED, devices cover N 17 and P 17 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run

No candidate of reading i_c meets shift and retention at every corner and sample.

Reading ii_one
~~~~~~~~~~~~~~

The table lists the candidates of reading ii_one in the order they were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Gate area (um2)
     - Placement
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Sampled
   * - the study's sizing
     - +0.00
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.076 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.123 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.240 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.096 V)
     - 0/1/3
   * - clock inverter at 0.63 um
     - +0.21
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.079 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.123 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.131 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.097 V)
     - not run
   * - clock inverter at 0.84 um
     - +0.42
     - OPTIMAL, N 13 and P 13 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.075 V)
     - 0/1/3.000 (static v(q1) crosses 3 times on the 2500 us ramp)
     - 0/1/3.000 (static master_high, slave_high never switches on the 250 us ramp)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.097 V)
     - not run
   * - overpowered keepers at 1.46 um
     - +0.81
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.150 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.190 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.050 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.132 V)
     - not run
   * - overpowered keepers at 2.42 um
     - +1.61
     - REFUSED, devices cover N 15 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um
     - +1.61
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.098 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.105 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.048 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.061 V)
     - not run
   * - pass pair at 1.68 um
     - +1.68
     - REFUSED, devices cover N 15 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - forward inverters at 2.52 um
     - +1.68
     - INFEASIBLE, devices cover N 13 and P 11 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um
     - +3.23
     - REFUSED, devices cover N 15 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - forward inverters at 3.36 um
     - +3.36
     - REFUSED, devices cover N 15 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, clock inverter at 0.63 um
     - +1.02
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.154 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.195 V)
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.118 V)
     - not run
   * - overpowered keepers at 1.46 um, clock inverter at 0.84 um
     - +1.23
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static v(q1) crosses 3 times on the 2500 us ramp)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.195 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.113 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_low moved 0.909 V)
     - not run
   * - overpowered keepers at 2.42 um, clock inverter at 0.63 um
     - +1.82
     - REFUSED, devices cover N 15 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, clock inverter at 0.63 um
     - +1.82
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.108 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.105 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.044 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.060 V)
     - not run
   * - overpowered keepers at 2.42 um, clock inverter at 0.84 um
     - +2.03
     - REFUSED, devices cover N 15 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, clock inverter at 0.84 um
     - +2.03
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static levels unsettled at 2500 us, slave_high moved 1.107 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.105 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.046 V)
     - 0/1/3.000 (static levels unsettled at 2500 us, master_high moved 0.062 V)
     - not run
   * - overpowered keepers at 1.46 um, pass pair at 1.68 um
     - +2.49
     - REFUSED, devices cover N 17 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 2.52 um
     - +2.49
     - REFUSED, devices cover N 15 and P 11 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, pass pair at 1.68 um
     - +3.29
     - REFUSED, devices cover N 19 and P 9 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 2.52 um
     - +3.29
     - REFUSED, devices cover N 17 and P 11 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, pass pair at 1.68 um
     - +3.29
     - REFUSED, devices cover N 17 and P 11 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 2.52 um
     - +3.29
     - REFUSED, devices cover N 15 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, clock inverter at 0.63 um
     - +3.44
     - REFUSED, devices cover N 15 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, clock inverter at 0.84 um
     - +3.65
     - REFUSED, devices cover N 15 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 3.36 um
     - +4.17
     - REFUSED, devices cover N 17 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, pass pair at 1.68 um
     - +4.91
     - REFUSED, devices cover N 19 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 2.52 um
     - +4.91
     - REFUSED, devices cover N 17 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 19 and P 13 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 17 and P 15 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 3.36 um
     - +6.59
     - REFUSED, devices cover N 19 and P 17 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run

The first candidate of reading ii_one that meets shift and retention but not agreement at every corner and sample is the study's sizing.

Reading ii_two
~~~~~~~~~~~~~~

The table lists the candidates of reading ii_two in the order they were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Gate area (um2)
     - Placement
     - tt_025C_5v00
     - ss_100C_4v50
     - tt_025C_3v30
     - ss_100C_3v00
     - Sampled
   * - the study's sizing
     - +0.00
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/0.100
     - 0/1/0.125
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 0/1/0.179
     - 0/1/3
   * - clock inverter at 0.63 um
     - +0.42
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 0/1/0.113
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 0/1/3.000 (static v(x1.m) crosses 3 times on the 2.5 us ramp)
     - not run
   * - overpowered keepers at 1.46 um
     - +0.81
     - INFEASIBLE, devices cover N 14 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - clock inverter at 0.84 um
     - +0.84
     - OPTIMAL, N 14 and P 14 columns
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 2500 us ramp)
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 0/1/3.000 (static v(x1.m) crosses 2 times on the 250 us ramp)
     - 0/1/0.150
     - not run
   * - overpowered keepers at 2.42 um
     - +1.61
     - REFUSED, devices cover N 16 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um
     - +1.61
     - INFEASIBLE, devices cover N 14 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - pass pair at 1.68 um
     - +1.68
     - REFUSED, devices cover N 16 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - forward inverters at 2.52 um
     - +1.68
     - INFEASIBLE, devices cover N 14 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um
     - +3.23
     - REFUSED, devices cover N 16 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - forward inverters at 3.36 um
     - +3.36
     - REFUSED, devices cover N 16 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, clock inverter at 0.63 um
     - +1.23
     - INFEASIBLE, devices cover N 14 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, clock inverter at 0.84 um
     - +1.65
     - INFEASIBLE, devices cover N 14 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, clock inverter at 0.63 um
     - +2.03
     - REFUSED, devices cover N 16 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, clock inverter at 0.63 um
     - +2.03
     - INFEASIBLE, devices cover N 14 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, clock inverter at 0.84 um
     - +2.45
     - REFUSED, devices cover N 16 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, clock inverter at 0.84 um
     - +2.45
     - INFEASIBLE, devices cover N 14 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, pass pair at 1.68 um
     - +2.49
     - REFUSED, devices cover N 18 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 2.52 um
     - +2.49
     - REFUSED, devices cover N 16 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, pass pair at 1.68 um
     - +3.29
     - REFUSED, devices cover N 20 and P 10 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 2.52 um
     - +3.29
     - REFUSED, devices cover N 18 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, pass pair at 1.68 um
     - +3.29
     - REFUSED, devices cover N 18 and P 12 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 2.52 um
     - +3.29
     - REFUSED, devices cover N 16 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, clock inverter at 0.63 um
     - +3.65
     - REFUSED, devices cover N 16 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, clock inverter at 0.84 um
     - +4.07
     - REFUSED, devices cover N 16 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 1.46 um, forward inverters at 3.36 um
     - +4.17
     - REFUSED, devices cover N 18 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, pass pair at 1.68 um
     - +4.91
     - REFUSED, devices cover N 20 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 2.52 um
     - +4.91
     - REFUSED, devices cover N 18 and P 16 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - overpowered keepers at 2.42 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 20 and P 14 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 1.46 um, forward inverters at 3.36 um
     - +4.97
     - REFUSED, devices cover N 18 and P 16 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run
   * - all keepers at 2.42 um, forward inverters at 3.36 um
     - +6.59
     - REFUSED, devices cover N 20 and P 18 of 14 columns
     - not run
     - not run
     - not run
     - not run
     - not run

The first candidate of reading ii_two that meets shift and retention but not agreement at every corner and sample is the study's sizing.

Seed of circuit I
~~~~~~~~~~~~~~~~~

Circuit I takes reading i_a with all keepers at 2.42 um. The table gives every run of the seed, beside the study's sizing of the same reading at each corner.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Dead band
     - Static band
     - Agreement
   * - study's sizing
     - tt_025C_5v00
     - 0
     - 6
     - 1
     - -0.75
     - -25.00
     - 3.000
   * - study's sizing
     - ss_100C_4v50
     - 0
     - 6
     - 1
     - -0.85
     - -22.50
     - 3.000
   * - study's sizing
     - tt_025C_3v30
     - 21
     - 21
     - 0
     - -8.68
     - -16.50
     - 3.000
   * - study's sizing
     - ss_100C_3v00
     - 21
     - 21
     - 0
     - -7.80
     - -15.00
     - 3.000
   * - seed
     - tt_025C_5v00
     - 0
     - 17
     - 1
     - -0.15
     - -25.00
     - 3.000
   * - seed
     - ss_100C_4v50
     - 0
     - 17
     - 1
     - -0.18
     - -22.50
     - 3.000
   * - seed
     - tt_025C_3v30
     - 0
     - 12
     - 1
     - -0.31
     - -16.50
     - 3.000
   * - seed
     - ss_100C_3v00
     - 0
     - 0
     - 1
     - 0.07
     - -15.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 1
     - 0
     - 17
     - 1
     - -0.15
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 2
     - 0
     - 17
     - 1
     - -0.15
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 3
     - 0
     - 17
     - 1
     - -0.15
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 4
     - 0
     - 17
     - 1
     - -0.15
     - -25.00
     - 3.000
   * - seed
     - tt_025C_3v30 sample 1
     - 0
     - 12
     - 1
     - -0.28
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 2
     - 0
     - 12
     - 1
     - -0.28
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 3
     - 0
     - 12
     - 1
     - -0.26
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 4
     - 0
     - 12
     - 1
     - -0.26
     - -16.50
     - 3.000

Seed of circuit II
~~~~~~~~~~~~~~~~~~

Circuit II takes reading ii_one with the study's sizing. The table gives every run of the seed, beside the study's sizing of the same reading at each corner.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - Shift, 2 ns
     - Shift, 25 ns
     - Held
     - Dead band
     - Static band
     - Agreement
   * - study's sizing
     - tt_025C_5v00
     - 0
     - 0
     - 1
     - 0.25
     - -25.00
     - 3.000
   * - study's sizing
     - ss_100C_4v50
     - 0
     - 0
     - 1
     - 0.34
     - -22.50
     - 3.000
   * - study's sizing
     - tt_025C_3v30
     - 0
     - 0
     - 1
     - 0.41
     - -16.50
     - 3.000
   * - study's sizing
     - ss_100C_3v00
     - 0
     - 0
     - 1
     - 0.48
     - -15.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 1
     - 0
     - 0
     - 1
     - 0.25
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 2
     - 0
     - 0
     - 1
     - 0.29
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 3
     - 0
     - 0
     - 1
     - 0.25
     - -25.00
     - 3.000
   * - seed
     - tt_025C_5v00 sample 4
     - 0
     - 0
     - 1
     - 0.25
     - -25.00
     - 3.000
   * - seed
     - tt_025C_3v30 sample 1
     - 0
     - 0
     - 1
     - 0.41
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 2
     - 0
     - 0
     - 1
     - 0.44
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 3
     - 0
     - 0
     - 1
     - 0.41
     - -16.50
     - 3.000
   * - seed
     - tt_025C_3v30 sample 4
     - 0
     - 0
     - 1
     - 0.41
     - -16.50
     - 3.000
