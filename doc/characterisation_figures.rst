.. Written by python3 -m sweepflop.characterise --corners ci from the reports under build/characterise;
.. change the characteriser or rerun make liberty, not this file.

Comparison
^^^^^^^^^^

The table sets the cells side by side at each corner, at the 0.1 ns CLK_N slew.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - sweep5v_flop_r
     - sweep5v_flop_i
     - sweep5v_flop_ii
   * - Area (um2)
     - every corner
     - 110.59
     - 110.59
     - 110.59
   * - Clock-to-Q at 0.1 pF, Q rising / falling (ns)
     - tt_025C_5v00
     - 0.803 / 0.497
     - 1.631 / 2.862
     - 0.984 / 1.244
   * - Setup, the greater of D rising and falling (ns)
     - tt_025C_5v00
     - 0.116
     - 0.212
     - 0.161
   * - Hold, the greater of D rising and falling (ns)
     - tt_025C_5v00
     - 0.025
     - -0.076
     - -0.086
   * - Pin capacitance of D, rising / falling (fF)
     - tt_025C_5v00
     - 8.75 / 8.74
     - 9.42 / 11.01
     - 9.71 / 11.52
   * - Pin capacitance of CLK_N, rising / falling (fF)
     - tt_025C_5v00
     - 11.45 / 11.45
     - 10.42 / 10.85
     - 10.50 / 10.83
   * - max_transition on CLK_N (ns)
     - tt_025C_5v00
     - 5.196
     - 1.560
     - 18.084
   * - Internal energy of a Q rise / fall at 0.1 pF (fJ)
     - tt_025C_5v00
     - 701.1 / 614.9
     - 685.7 / 1412.8
     - 1113.2 / 1288.6
   * - Clock-to-Q at 0.1 pF, Q rising / falling (ns)
     - ss_100C_4v50
     - 1.069 / 0.657
     - 2.307 / 4.198
     - 1.329 / 1.790
   * - Setup, the greater of D rising and falling (ns)
     - ss_100C_4v50
     - 0.146
     - 0.298
     - 0.222
   * - Hold, the greater of D rising and falling (ns)
     - ss_100C_4v50
     - 0.025
     - -0.086
     - -0.101
   * - Pin capacitance of D, rising / falling (fF)
     - ss_100C_4v50
     - 8.79 / 8.78
     - 9.19 / 11.02
     - 9.47 / 11.49
   * - Pin capacitance of CLK_N, rising / falling (fF)
     - ss_100C_4v50
     - 11.35 / 11.33
     - 10.31 / 10.75
     - 10.41 / 10.73
   * - max_transition on CLK_N (ns)
     - ss_100C_4v50
     - 7.178
     - 2.221
     - 22.050
   * - Internal energy of a Q rise / fall at 0.1 pF (fJ)
     - ss_100C_4v50
     - 548.1 / 487.5
     - 544.5 / 1058.5
     - 891.6 / 1026.1
   * - Clock-to-Q at 0.1 pF, Q rising / falling (ns)
     - tt_025C_3v30
     - 1.182 / 0.673
     - 4.339 / 4.194
     - 1.438 / 2.516
   * - Setup, the greater of D rising and falling (ns)
     - tt_025C_3v30
     - 0.161
     - 0.383
     - 0.298
   * - Hold, the greater of D rising and falling (ns)
     - tt_025C_3v30
     - 0.020
     - -0.091
     - -0.091
   * - Pin capacitance of D, rising / falling (fF)
     - tt_025C_3v30
     - 8.66 / 8.63
     - 8.95 / 10.83
     - 9.53 / 11.29
   * - Pin capacitance of CLK_N, rising / falling (fF)
     - tt_025C_3v30
     - 11.36 / 11.35
     - 10.42 / 10.80
     - 10.43 / 10.76
   * - max_transition on CLK_N (ns)
     - tt_025C_3v30
     - 16.432
     - 4.204
     - 22.050
   * - Internal energy of a Q rise / fall at 0.1 pF (fJ)
     - tt_025C_3v30
     - 266.8 / 249.7
     - 347.2 / 550.0
     - 467.3 / 674.8
   * - Clock-to-Q at 0.1 pF, Q rising / falling (ns)
     - ss_100C_3v00
     - 1.654 / 0.938
     - 6.276 / 6.483
     - 2.042 / 4.464
   * - Setup, the greater of D rising and falling (ns)
     - ss_100C_3v00
     - 0.222
     - 0.661
     - 0.505
   * - Hold, the greater of D rising and falling (ns)
     - ss_100C_3v00
     - 0.020
     - -0.111
     - -0.136
   * - Pin capacitance of D, rising / falling (fF)
     - ss_100C_3v00
     - 8.69 / 8.70
     - 8.85 / 10.88
     - 9.48 / 11.31
   * - Pin capacitance of CLK_N, rising / falling (fF)
     - ss_100C_3v00
     - 11.25 / 11.22
     - 10.31 / 10.69
     - 10.33 / 10.67
   * - max_transition on CLK_N (ns)
     - ss_100C_3v00
     - 22.050
     - 6.517
     - 22.050
   * - Internal energy of a Q rise / fall at 0.1 pF (fJ)
     - ss_100C_3v00
     - 218.0 / 205.9
     - 278.4 / 427.3
     - 385.7 / 624.1

tt_025C_5v00
^^^^^^^^^^^^

The table gives the figures of sweep5v_flop_r at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.803
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.497
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.731
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.353
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.010 / 0.116
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.025 / -0.081
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.75 / 8.74
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.45 / 11.45
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 701.1 / 614.9
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -28.9 / 254.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 98.0 / 129.2 / 161.3
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 11.55
     - ns
   * - Ramp one bisection step past it
     - 12.28
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 11.55 ns: 0; 12.28 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 7.87, 10.81, 11.55
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 5.196
     - ns

The table gives the figures of sweep5v_flop_i at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.631
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 2.862
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.618
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 2.896
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.212 / 0.111
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.096 / -0.076
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.42 / 11.01
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.42 / 10.85
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 685.7 / 1412.8
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -47.9 / 81.9
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 3.2 / 46.7 / 96.9
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 3.47
     - ns
   * - Ramp one bisection step past it
     - 4.20
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 3.47 ns: 0; 4.20 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 3.47
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 1.560
     - ns

The table gives the figures of sweep5v_flop_ii at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.984
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 1.244
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.783
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.739
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.161 / 0.106
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.146 / -0.086
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.71 / 11.52
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.50 / 10.83
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 1113.2 / 1288.6
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -20.8 / 282.2
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 65.7 / 105.7 / 161.2
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 40.19
     - ns
   * - Ramp one bisection step past it
     - 40.92
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 40.19 ns: 0; 40.92 ns: 0
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 25.50, 37.25, 40.19
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 18.084
     - ns

ss_100C_4v50
^^^^^^^^^^^^

The table gives the figures of sweep5v_flop_r at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.069
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.657
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.977
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.472
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.020 / 0.146
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.025 / -0.096
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.79 / 8.78
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.35 / 11.33
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 548.1 / 487.5
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -22.7 / 204.2
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 972.9 / 1390.1 / 1924.6
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 15.95
     - ns
   * - Ramp one bisection step past it
     - 16.69
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 15.95 ns: 0; 16.69 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 15.22, 15.95
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 7.178
     - ns

The table gives the figures of sweep5v_flop_i at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 2.307
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 4.198
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 2.318
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 4.455
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.298 / 0.136
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.126 / -0.086
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.19 / 11.02
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.31 / 10.75
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 544.5 / 1058.5
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -38.2 / 65.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 40.9 / 557.7 / 1170.1
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 4.94
     - ns
   * - Ramp one bisection step past it
     - 5.67
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 4.94 ns: 0; 5.67 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 4.94
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 2.221
     - ns

The table gives the figures of sweep5v_flop_ii at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.329
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 1.790
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.049
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 1.085
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.222 / 0.126
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.202 / -0.101
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.47 / 11.49
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.41 / 10.73
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 891.6 / 1026.1
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -17.1 / 228.7
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 804.7 / 1225.3 / 1917.4
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 49.00
     - ns
   * - Ramp one bisection step past it
     - none, the longest ramp shifts
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 49.00 ns: 0
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 49.00
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 22.050
     - ns

tt_025C_3v30
^^^^^^^^^^^^

The table gives the figures of sweep5v_flop_r at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.182
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.673
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.030
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.450
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.020 / 0.161
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.020 / -0.111
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.66 / 8.63
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.36 / 11.35
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 266.8 / 249.7
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -11.5 / 108.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 36.1 / 48.3 / 61.0
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 36.52
     - ns
   * - Ramp one bisection step past it
     - 37.25
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 36.52 ns: 0; 37.25 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 25.50, 31.38, 34.31, 35.78, 36.52
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 16.432
     - ns

The table gives the figures of sweep5v_flop_i at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 4.339
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 4.194
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 3.927
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 4.166
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.383 / 0.156
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.091 / -0.096
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.95 / 10.83
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.42 / 10.80
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 347.2 / 550.0
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -14.6 / 34.2
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 0.4 / 17.1 / 36.6
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 9.34
     - ns
   * - Ramp one bisection step past it
     - 10.08
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 9.34 ns: 0; 10.08 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 7.87, 9.34
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 4.204
     - ns

The table gives the figures of sweep5v_flop_ii at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.438
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 2.516
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.100
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 1.406
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.298 / 0.146
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.091 / -0.116
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.53 / 11.29
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.43 / 10.76
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 467.3 / 674.8
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -6.0 / 119.0
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 24.6 / 39.8 / 60.9
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 49.00
     - ns
   * - Ramp one bisection step past it
     - none, the longest ramp shifts
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 49.00 ns: 0
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 49.00
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 22.050
     - ns

ss_100C_3v00
^^^^^^^^^^^^

The table gives the figures of sweep5v_flop_r at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.654
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.938
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.435
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.634
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.030 / 0.222
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.020 / -0.136
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.69 / 8.70
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.25 / 11.22
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 218.0 / 205.9
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -8.9 / 89.6
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 426.0 / 609.1 / 844.4
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 49.00
     - ns
   * - Ramp one bisection step past it
     - none, the longest ramp shifts
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 49.00 ns: 0
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 49.00
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 22.050
     - ns

The table gives the figures of sweep5v_flop_i at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 6.276
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 6.483
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 5.721
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 6.772
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.661 / 0.197
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.146 / -0.111
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.85 / 10.88
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.31 / 10.69
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 278.4 / 427.3
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -12.3 / 27.6
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 23.1 / 247.6 / 515.3
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 14.48
     - ns
   * - Ramp one bisection step past it
     - 15.22
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 14.48 ns: 0; 15.22 ns: 6
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 14.48
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 6.517
     - ns

The table gives the figures of sweep5v_flop_ii at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 2.042
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 4.464
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.535
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 2.498
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N and D slews
     - 0.505 / 0.177
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N and D slews
     - -0.151 / -0.136
     - ns
   * - Pin capacitance of D, rising / falling
     - 9.48 / 11.31
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 10.33 / 10.67
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 385.7 / 624.1
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -4.4 / 98.8
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 357.5 / 541.2 / 841.8
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain, 0.005 and 0.15 pF on each Q
     - 49.00
     - ns
   * - Ramp one bisection step past it
     - none, the longest ramp shifts
     - ns
   * - Bits lost on the finer integrator, by ramp
     - 49.00 ns: 0
     - 
   * - Ramps tried that shifted every bit
     - 2.00, 49.00
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 22.050
     - ns
