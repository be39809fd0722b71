.. Written by python3 -m sweepflop.characterise --corners ci from the reports under build/characterise;
.. change the characteriser or rerun make liberty, not this file.

tt_025C_5v00
^^^^^^^^^^^^

The table gives the figures of sweep5v_flop_r at this corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.816
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.481
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.738
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.354
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - -0.005 / 0.106
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.035 / -0.076
     - ns
   * - Pin capacitance of D, rising / falling
     - 7.41 / 7.42
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 12.15 / 12.15
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 715.8 / 591.3
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -23.5 / 254.2
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 66.4 / 97.5 / 129.1
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 14.48
     - ns
   * - Ramp one bisection step past it
     - 15.22
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 14.48
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 6.517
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
     - 1.082
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.622
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.965
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.461
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - -0.005 / 0.136
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.045 / -0.091
     - ns
   * - Pin capacitance of D, rising / falling
     - 7.44 / 7.46
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 12.04 / 12.03
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 556.6 / 469.1
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -17.8 / 205.0
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 775.4 / 1104.3 / 1432.8
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 18.89
     - ns
   * - Ramp one bisection step past it
     - 19.62
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 16.69, 18.16, 18.89
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 8.500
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
     - 1.212
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.641
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.036
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.444
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - -0.010 / 0.146
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.035 / -0.106
     - ns
   * - Pin capacitance of D, rising / falling
     - 7.31 / 7.33
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 12.05 / 12.05
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 269.0 / 240.1
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -8.8 / 108.7
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 24.1 / 36.1 / 48.1
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 40.19
     - ns
   * - Ramp one bisection step past it
     - 40.92
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 25.50, 37.25, 40.19
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 18.084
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
     - 1.675
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.873
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 1.404
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.609
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - -0.010 / 0.197
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.050 / -0.126
     - ns
   * - Pin capacitance of D, rising / falling
     - 7.37 / 7.37
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.93 / 11.93
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 220.2 / 198.4
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -6.4 / 90.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 340.5 / 484.0 / 627.4
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 49.00
     - ns
   * - Ramp one bisection step past it
     - none tried
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 49.00, 25.50, 37.25, 43.12, 46.06, 47.53, 48.27
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 22.050
     - ns
