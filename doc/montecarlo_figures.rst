.. Written by python3 -m sweepflop.deadband from the mismatch runs;
.. change the generator or run make montecarlo again, not this file.

Mismatch spread of the quasi-static dead band
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives, for each cell and typical corner, the quasi-static dead band over the mismatch samples. The least is taken over every run, and a run whose levels failed counts there at its failing value of -5 VPWR. The mean and the greatest are taken over the runs whose levels were measured.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Samples
     - Levels failed
     - Least (V)
     - Least at
     - Mean (V)
     - Greatest (V)
   * - sweep5v_flop_r
     - tt_025C_5v00
     - 200
     - 0
     - -0.279
     - sample 199
     - -0.246
     - -0.215
   * - sweep5v_flop_r
     - tt_025C_3v30
     - 200
     - 0
     - -0.166
     - sample 199
     - -0.137
     - -0.108
   * - sweep5v_flop_i
     - tt_025C_5v00
     - 200
     - 200
     - -25.000
     - sample 1
     - none measured
     - none measured
   * - sweep5v_flop_i
     - tt_025C_3v30
     - 200
     - 200
     - -16.500
     - sample 1
     - none measured
     - none measured

The table was written by ``python3 -m sweepflop.deadband --typical-only --samples 200 --jobs 6 --benches slice_r slice_i --out build/montecarlo --json build/montecarlo/figures.json --summary-rst doc/montecarlo_figures.rst``. Its simulations took 30.3 minutes on 6 jobs and 180.5 CPU-minutes.
