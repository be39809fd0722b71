energy_ii: supply energy per 10 MHz cycle of circuit II
* ======================================================================
* energy_ii.sp  supply energy per cycle of circuit II
* ======================================================================

* Written by python3 -m sweepflop.energy write --circuit ii --deck benches/energy_ii.sp; change the generator, not this file.

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------
* The clock and data sources run from 0 to 1 and are scaled to the
* corner's supply, so that each run below only replaces their points.
VPWR        vpwr        0  {vdd}
VGND        vgnd        0  0
Vclock      clock_unit  0  PWL(0 0)
Vdata       data_unit   0  PWL(0 0)
Eclock      clk_n       0  clock_unit 0 {vdd}
Edata       d           0  data_unit  0 {vdd}

* ----------------------------------------------------------------------
* One slice with its electrode load
* ----------------------------------------------------------------------
X1          d           clk_n  q  vpwr  vgnd  sweep5v_flop_ii
Cload       q           0      1e-13

* ----------------------------------------------------------------------
* Charge drawn from VPWR
* ----------------------------------------------------------------------
* VPWR's current charges Ccharge through Fcharge, so v(charge) is the
* charge that VPWR has delivered, integrated on the circuit's own steps.
* Integrating v(vpwr) * i(vpwr) over the stored points afterwards left
* an error of 3e-4 pJ per window on I, whose clock energy is 3e-5 pJ.
Fcharge     charge      0      VPWR  1
Ccharge     charge      0      1e-12

.control
set num_threads=1
option numdgt=15

* Gear integration with the slice benches' error control. The
* trapezoidal rule rings on the supply current after a latch flips.
option method=gear reltol=1e-4 trtol=1

* Each run starts from its sources' first values without an operating
* point, which on a latch would land on either state. CLK_N starts
* high with D low, so the first falling edge writes 0 into both stages.
* Both runs share the clock.
alter @vclock[pwl] = [ 0 1 9.9e-08 1 1.01e-07 0 1.49e-07 0 1.51e-07 1 1.99e-07 1 2.01e-07 0 2.49e-07 0 2.51e-07 1 2.99e-07 1 3.01e-07 0 3.49e-07 0 3.51e-07 1 3.99e-07 1 4.01e-07 0 4.49e-07 0 4.51e-07 1 4.99e-07 1 5.01e-07 0 5.49e-07 0 5.51e-07 1 5.99e-07 1 6.01e-07 0 6.49e-07 0 6.51e-07 1 6.99e-07 1 7.01e-07 0 7.49e-07 0 7.51e-07 1 7.99e-07 1 8.01e-07 0 8.49e-07 0 8.51e-07 1 8.99e-07 1 9.01e-07 0 9.49e-07 0 9.51e-07 1 9.99e-07 1 1.001e-06 0 1.049e-06 0 1.051e-06 1 1.099e-06 1 1.101e-06 0 1.149e-06 0 1.151e-06 1 1.199e-06 1 1.201e-06 0 1.249e-06 0 1.251e-06 1 ]

* Only VPWR's charge counts, over 8 whole cycles after 4 warm-up
* cycles, so that Q rises and falls equally often. The ideal D and
* CLK_N sources feed their pins, which the driving logic pays for.
* A run that stopped early, or a slice whose Q did not move as D asks,
* prints no figure rather than a low one. Each run first drops the
* vectors of the run before, so that a run that never started is not
* read from them.

* D toggling every cycle
alter @vdata[pwl] = [ 0 0 1.25e-07 0 1.26e-07 1 2.25e-07 1 2.26e-07 0 3.25e-07 0 3.26e-07 1 4.25e-07 1 4.26e-07 0 5.25e-07 0 5.26e-07 1 6.25e-07 1 6.26e-07 0 7.25e-07 0 7.26e-07 1 8.25e-07 1 8.26e-07 0 9.25e-07 0 9.26e-07 1 1.025e-06 1 1.026e-06 0 1.125e-06 0 1.126e-06 1 1.225e-06 1 1.226e-06 0 ]
destroy all
tran 5e-11 1.285e-06 0 5e-11 uic
let samples = length(time)
let reached = time[samples - 1]
let high = v(q) gt 0.5 * v(vpwr)
let inside = (time gt 4.75e-07) * (time le 1.275e-06)
let change = (high[1, samples - 1] - high[0, samples - 2]) * inside[1, samples - 1]
let q_rises = mean(change gt 0) * (samples - 1)
let q_falls = mean(change lt 0) * (samples - 1)
let q_last = high[samples - 1]
let whole = (reached ge 1.285e-06 - 1e-12) * (abs(q_rises - 4) lt 0.5) * (abs(q_falls - 4) lt 0.5) * (q_last eq 1)
if whole
  meas tran cycle_pj_charge_start find v(charge) at=4.75e-07
  meas tran cycle_pj_charge_end find v(charge) at=1.275e-06
  meas tran cycle_pj_supply find v(vpwr) at=4.75e-07
  let cycle_pj = cycle_pj_supply * (cycle_pj_charge_end - cycle_pj_charge_start) * 1e-12 / 8 * 1e12
  print cycle_pj
else
  echo cycle_pj is not printed, since the run reached $&reached s and Q rose $&q_rises and fell $&q_falls times in the window, where D asks for 4 and 4
end

* D held low, as in most slices of a scan row, which pass a single token
alter @vdata[pwl] = [ 0 0 1.285e-06 0 ]
destroy all
tran 5e-11 1.285e-06 0 5e-11 uic
let samples = length(time)
let reached = time[samples - 1]
let high = v(q) gt 0.5 * v(vpwr)
let inside = (time gt 4.75e-07) * (time le 1.275e-06)
let change = (high[1, samples - 1] - high[0, samples - 2]) * inside[1, samples - 1]
let q_rises = mean(change gt 0) * (samples - 1)
let q_falls = mean(change lt 0) * (samples - 1)
let q_last = high[samples - 1]
let whole = (reached ge 1.285e-06 - 1e-12) * (abs(q_rises - 0) lt 0.5) * (abs(q_falls - 0) lt 0.5) * (q_last eq 0)
if whole
  meas tran clock_pj_charge_start find v(charge) at=4.75e-07
  meas tran clock_pj_charge_end find v(charge) at=1.275e-06
  meas tran clock_pj_supply find v(vpwr) at=4.75e-07
  let clock_pj = clock_pj_supply * (clock_pj_charge_end - clock_pj_charge_start) * 1e-12 / 8 * 1e12
  print clock_pj
else
  echo clock_pj is not printed, since the run reached $&reached s and Q rose $&q_rises and fell $&q_falls times in the window, where D asks for 0 and 0
end
.endc

.end
