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
     - 0.803
     - ns
   * - Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.497
     - ns
   * - Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew
     - 0.732
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.353
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - 0.010 / 0.116
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.025 / -0.081
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.75 / 8.75
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.45 / 11.45
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 701.3 / 615.0
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -29.0 / 254.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 98.0 / 129.2 / 161.3
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 15.22
     - ns
   * - Ramp one bisection step past it
     - 15.95
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 15.22
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 6.848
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
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - 0.020 / 0.146
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.025 / -0.096
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.78 / 8.79
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.35 / 11.34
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
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 20.36
     - ns
   * - Ramp one bisection step past it
     - 21.09
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 13.75, 19.62, 20.36
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 9.161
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
     - 1.181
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
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - 0.020 / 0.156
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.015 / -0.111
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.66 / 8.65
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.36 / 11.35
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 266.7 / 249.7
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -11.6 / 108.3
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 36.1 / 48.3 / 61.0
     - pW
   * - Longest good 0 to 100% CLK_N ramp of the chain
     - 43.12
     - ns
   * - Ramp one bisection step past it
     - 43.86
     - ns
   * - Ramps tried that shifted every bit
     - 2.00, 25.50, 37.25, 43.12
     - ns
   * - max_transition on CLK_N, 0.45 of the ramp
     - 19.406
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
     - 1.436
     - ns
   * - Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew
     - 0.634
     - ns
   * - Setup, D rising / falling, 0.1 ns CLK_N slew
     - 0.030 / 0.222
     - ns
   * - Hold, D rising / falling, 0.1 ns CLK_N slew
     - 0.020 / -0.136
     - ns
   * - Pin capacitance of D, rising / falling
     - 8.68 / 8.69
     - fF
   * - Pin capacitance of CLK_N, rising / falling
     - 11.25 / 11.23
     - fF
   * - Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew
     - 218.1 / 205.9
     - fJ
   * - Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew
     - -8.9 / 89.6
     - fJ
   * - Leakage, least / mean / greatest of 8 states
     - 426.0 / 609.1 / 844.4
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
