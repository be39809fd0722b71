edges_i: longest tolerated clock edge of circuit I
* ======================================================================
* edges_i.sp  longest tolerated clock edge of circuit I
* ======================================================================

* Written by python3 -m sweepflop.edges; change the generator, not this file.
* Each search's largest time step is the one that the comparison in
* sweepflop/step_comparison.csv allows (python3 -m sweepflop.steps).

* ----------------------------------------------------------------------
* Three-slice chain
* ----------------------------------------------------------------------
* The slice benches' chain, with 0.1 pF on each Q and the same bits.
* Each run sets the clock's ramps and period, and each frequency
* its data times.
VPWR        vpwr        0  {vdd}
VGND        vgnd        0  0
Vclock      clock_unit  0  PULSE(1 0 0.0001 1n 1n 4.9999e-05 0.0001)
Vdata       data_unit   0  PWL(0 0 0.000125 0 0.000125001 1 0.000225 1 0.000225001 0 0.000425 0 0.000425001 1 0.000625 1 0.000625001 0 0.000725 0 0.000725001 1 0.000825 1 0.000825001 0 0.001125 0 0.001125001 1 0.001425 1 0.001425001 0)
Eclock      clk_n       0  clock_unit 0 {vdd}
Edata       d           0  data_unit  0 {vdd}
X1          d           clk_n  q1  vpwr  vgnd  sweep5v_flop_i
X2          q1          clk_n  q2  vpwr  vgnd  sweep5v_flop_i
X3          q2          clk_n  q3  vpwr  vgnd  sweep5v_flop_i
C1          q1          0      1e-13
C2          q2          0      1e-13
C3          q3          0      1e-13

.control
set num_threads=1
option numdgt=12

* Gear integration with tight error control, as in the slice benches.
option method=gear reltol=0.0001 trtol=1

* ----------------------------------------------------------------------
* 10 kHz
* ----------------------------------------------------------------------
alter @vdata[pwl] = [ 0 0 0.000125 0 0.000125001 1 0.000225 1 0.000225001 0 0.000425 0 0.000425001 1 0.000625 1 0.000625001 0 0.000725 0 0.000725001 1 0.000825 1 0.000825001 0 0.001125 0 0.001125001 1 0.001425 1 0.001425001 0 ]

* chain bisection at 10 kHz
setplot const
let good = 1e-09
let fail = 4.9999999e-05

* chain run 0, the shortest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = good
let clock_offset = trial_ramp / 2
let clock_delay = 0.0001 - clock_offset
let clock_width = 5e-05 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
let sample_shift = good / 2 + 2e-9
tran 1e-11 0.00185 0 1e-07 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 0.0001 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_0 = errors
let f10khz_chain_ramp_0 = good
let f10khz_chain_errors_0 = errors
print f10khz_chain_ramp_0 f10khz_chain_errors_0

* chain run 1, the longest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = fail
let clock_offset = trial_ramp / 2
let clock_delay = 0.0001 - clock_offset
let clock_width = 5e-05 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
let sample_shift = fail / 2 + 2e-9
tran 1e-11 0.00185 0 1e-07 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 0.0001 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_1 = errors
let f10khz_chain_ramp_1 = fail
let f10khz_chain_errors_1 = errors
print f10khz_chain_ramp_1 f10khz_chain_errors_1
let searching = (end_errors_0 eq 0) * (end_errors_1 gt 0)
let longest_shifts = (end_errors_0 eq 0) * (end_errors_1 eq 0)

* chain run 2
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_2 = step_ramp
let f10khz_chain_errors_2 = step_errors
print f10khz_chain_ramp_2 f10khz_chain_errors_2

* chain run 3
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_3 = step_ramp
let f10khz_chain_errors_3 = step_errors
print f10khz_chain_ramp_3 f10khz_chain_errors_3

* chain run 4
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_4 = step_ramp
let f10khz_chain_errors_4 = step_errors
print f10khz_chain_ramp_4 f10khz_chain_errors_4

* chain run 5
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_5 = step_ramp
let f10khz_chain_errors_5 = step_errors
print f10khz_chain_ramp_5 f10khz_chain_errors_5

* chain run 6
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_6 = step_ramp
let f10khz_chain_errors_6 = step_errors
print f10khz_chain_ramp_6 f10khz_chain_errors_6

* chain run 7
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 0.00185 0 1e-07 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f10khz_chain_ramp_7 = step_ramp
let f10khz_chain_errors_7 = step_errors
print f10khz_chain_ramp_7 f10khz_chain_errors_7

* reruns on a finer integrator
setplot const
let rerun_good_ramp = 0
let rerun_good = -1
let rerun_fail_ramp = 0
let rerun_fail = -1
if searching
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = good
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = good / 2 + 2e-9
  tran 1e-11 0.00185 0 5e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 0.00185 0 5e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_fail = errors
  option reltol=0.0001
  let rerun_good_ramp = good
  let rerun_fail_ramp = fail
end
setplot const
if longest_shifts
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 0.0001 - clock_offset
  let clock_width = 5e-05 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 0.0001 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 0.00185 0 5e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 0.0001 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  let rerun_good_ramp = fail
  option reltol=0.0001
end
setplot const
let f10khz_rerun_ramp_0 = rerun_good_ramp
let f10khz_rerun_errors_0 = rerun_good
let f10khz_rerun_ramp_1 = rerun_fail_ramp
let f10khz_rerun_errors_1 = rerun_fail
print f10khz_rerun_ramp_0 f10khz_rerun_errors_0 f10khz_rerun_ramp_1 f10khz_rerun_errors_1

* ----------------------------------------------------------------------
* 1 MHz
* ----------------------------------------------------------------------
alter @vdata[pwl] = [ 0 0 1.25e-06 0 1.251e-06 1 2.25e-06 1 2.251e-06 0 4.25e-06 0 4.251e-06 1 6.25e-06 1 6.251e-06 0 7.25e-06 0 7.251e-06 1 8.25e-06 1 8.251e-06 0 1.125e-05 0 1.1251e-05 1 1.425e-05 1 1.4251e-05 0 ]

* chain bisection at 1 MHz
setplot const
let good = 1e-09
let fail = 4.99999e-07

* chain run 0, the shortest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = good
let clock_offset = trial_ramp / 2
let clock_delay = 1e-06 - clock_offset
let clock_width = 5e-07 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
let sample_shift = good / 2 + 2e-9
tran 1e-11 1.85e-05 0 2e-08 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 1e-06 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_0 = errors
let f1mhz_chain_ramp_0 = good
let f1mhz_chain_errors_0 = errors
print f1mhz_chain_ramp_0 f1mhz_chain_errors_0

* chain run 1, the longest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = fail
let clock_offset = trial_ramp / 2
let clock_delay = 1e-06 - clock_offset
let clock_width = 5e-07 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
let sample_shift = fail / 2 + 2e-9
tran 1e-11 1.85e-05 0 2e-08 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 1e-06 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_1 = errors
let f1mhz_chain_ramp_1 = fail
let f1mhz_chain_errors_1 = errors
print f1mhz_chain_ramp_1 f1mhz_chain_errors_1
let searching = (end_errors_0 eq 0) * (end_errors_1 gt 0)
let longest_shifts = (end_errors_0 eq 0) * (end_errors_1 eq 0)

* chain run 2
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-05 0 2e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f1mhz_chain_ramp_2 = step_ramp
let f1mhz_chain_errors_2 = step_errors
print f1mhz_chain_ramp_2 f1mhz_chain_errors_2

* chain run 3
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-05 0 2e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f1mhz_chain_ramp_3 = step_ramp
let f1mhz_chain_errors_3 = step_errors
print f1mhz_chain_ramp_3 f1mhz_chain_errors_3

* chain run 4
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-05 0 2e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f1mhz_chain_ramp_4 = step_ramp
let f1mhz_chain_errors_4 = step_errors
print f1mhz_chain_ramp_4 f1mhz_chain_errors_4

* chain run 5
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-05 0 2e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f1mhz_chain_ramp_5 = step_ramp
let f1mhz_chain_errors_5 = step_errors
print f1mhz_chain_ramp_5 f1mhz_chain_errors_5

* chain run 6
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-05 0 2e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f1mhz_chain_ramp_6 = step_ramp
let f1mhz_chain_errors_6 = step_errors
print f1mhz_chain_ramp_6 f1mhz_chain_errors_6

* reruns on a finer integrator
setplot const
let rerun_good_ramp = 0
let rerun_good = -1
let rerun_fail_ramp = 0
let rerun_fail = -1
if searching
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = good
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = good / 2 + 2e-9
  tran 1e-11 1.85e-05 0 1e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 1.85e-05 0 1e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_fail = errors
  option reltol=0.0001
  let rerun_good_ramp = good
  let rerun_fail_ramp = fail
end
setplot const
if longest_shifts
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-06 - clock_offset
  let clock_width = 5e-07 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-06 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 1.85e-05 0 1e-08 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-06 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  let rerun_good_ramp = fail
  option reltol=0.0001
end
setplot const
let f1mhz_rerun_ramp_0 = rerun_good_ramp
let f1mhz_rerun_errors_0 = rerun_good
let f1mhz_rerun_ramp_1 = rerun_fail_ramp
let f1mhz_rerun_errors_1 = rerun_fail
print f1mhz_rerun_ramp_0 f1mhz_rerun_errors_0 f1mhz_rerun_ramp_1 f1mhz_rerun_errors_1

* ----------------------------------------------------------------------
* 100 MHz
* ----------------------------------------------------------------------
alter @vdata[pwl] = [ 0 0 1.25e-08 0 1.35e-08 1 2.25e-08 1 2.35e-08 0 4.25e-08 0 4.35e-08 1 6.25e-08 1 6.35e-08 0 7.25e-08 0 7.35e-08 1 8.25e-08 1 8.35e-08 0 1.125e-07 0 1.135e-07 1 1.425e-07 1 1.435e-07 0 ]

* chain bisection at 100 MHz
setplot const
let good = 1e-09
let fail = 4.999e-09

* chain run 0, the shortest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = good
let clock_offset = trial_ramp / 2
let clock_delay = 1e-08 - clock_offset
let clock_width = 5e-09 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
let sample_shift = good / 2 + 2e-9
tran 1e-11 1.85e-07 0 1e-11 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 1e-08 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_0 = errors
let f100mhz_chain_ramp_0 = good
let f100mhz_chain_errors_0 = errors
print f100mhz_chain_ramp_0 f100mhz_chain_errors_0

* chain run 1, the longest ramp
setplot const
compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let trial_ramp = fail
let clock_offset = trial_ramp / 2
let clock_delay = 1e-08 - clock_offset
let clock_width = 5e-09 - trial_ramp
alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
let sample_shift = fail / 2 + 2e-9
tran 1e-11 1.85e-07 0 1e-11 uic
let wrong = 0
let check = 0
let half = mean(v(vpwr)) / 2
repeat 17
  let sample_time = chain_edges[check] * 1e-08 - sample_shift
  meas tran level_1 find v(q1) at=$&sample_time
  meas tran level_2 find v(q2) at=$&sample_time
  meas tran level_3 find v(q3) at=$&sample_time
  let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
  let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
  let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
  let check = check + 1
end
set wrongs = "$&wrong"
destroy
setplot const
let errors = $wrongs
let end_errors_1 = errors
let f100mhz_chain_ramp_1 = fail
let f100mhz_chain_errors_1 = errors
print f100mhz_chain_ramp_1 f100mhz_chain_errors_1
let searching = (end_errors_0 eq 0) * (end_errors_1 gt 0)
let longest_shifts = (end_errors_0 eq 0) * (end_errors_1 eq 0)

* chain run 2
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-07 0 1e-11 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f100mhz_chain_ramp_2 = step_ramp
let f100mhz_chain_errors_2 = step_errors
print f100mhz_chain_ramp_2 f100mhz_chain_errors_2

* chain run 3
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-07 0 1e-11 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f100mhz_chain_ramp_3 = step_ramp
let f100mhz_chain_errors_3 = step_errors
print f100mhz_chain_ramp_3 f100mhz_chain_errors_3

* chain run 4
setplot const
let step_ramp = 0
let step_errors = -1
if searching
  let middle = sqrt(good * fail)
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = middle
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = middle / 2 + 2e-9
  tran 1e-11 1.85e-07 0 1e-11 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let step_ramp = middle
  let step_errors = errors
  if errors eq 0
    let good = middle
  else
    let fail = middle
  end
end
let f100mhz_chain_ramp_4 = step_ramp
let f100mhz_chain_errors_4 = step_errors
print f100mhz_chain_ramp_4 f100mhz_chain_errors_4

* reruns on a finer integrator
setplot const
let rerun_good_ramp = 0
let rerun_good = -1
let rerun_fail_ramp = 0
let rerun_fail = -1
if searching
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = good
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = good / 2 + 2e-9
  tran 1e-11 1.85e-07 0 5e-12 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 1.85e-07 0 5e-12 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_fail = errors
  option reltol=0.0001
  let rerun_good_ramp = good
  let rerun_fail_ramp = fail
end
setplot const
if longest_shifts
  option reltol=1e-05
  compose chain_edges values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  compose expected_1 values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2 2
  compose expected_2 values 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0 2
  compose expected_3 values 2 2 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
  let trial_ramp = fail
  let clock_offset = trial_ramp / 2
  let clock_delay = 1e-08 - clock_offset
  let clock_width = 5e-09 - trial_ramp
  alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width 1e-08 ]
  let sample_shift = fail / 2 + 2e-9
  tran 1e-11 1.85e-07 0 5e-12 uic
  let wrong = 0
  let check = 0
  let half = mean(v(vpwr)) / 2
  repeat 17
    let sample_time = chain_edges[check] * 1e-08 - sample_shift
    meas tran level_1 find v(q1) at=$&sample_time
    meas tran level_2 find v(q2) at=$&sample_time
    meas tran level_3 find v(q3) at=$&sample_time
    let wrong = wrong + (expected_1[check] eq 1) * (level_1 lt half) + (expected_1[check] eq 0) * (level_1 gt half)
    let wrong = wrong + (expected_2[check] eq 1) * (level_2 lt half) + (expected_2[check] eq 0) * (level_2 gt half)
    let wrong = wrong + (expected_3[check] eq 1) * (level_3 lt half) + (expected_3[check] eq 0) * (level_3 gt half)
    let check = check + 1
  end
  set wrongs = "$&wrong"
  destroy
  setplot const
  let errors = $wrongs
  let rerun_good = errors
  let rerun_good_ramp = fail
  option reltol=0.0001
end
setplot const
let f100mhz_rerun_ramp_0 = rerun_good_ramp
let f100mhz_rerun_errors_0 = rerun_good
let f100mhz_rerun_ramp_1 = rerun_fail_ramp
let f100mhz_rerun_errors_1 = rerun_fail
print f100mhz_rerun_ramp_0 f100mhz_rerun_errors_0 f100mhz_rerun_ramp_1 f100mhz_rerun_errors_1
.endc

.end
