level_r: master level of circuit R for D rising, second simulation
* ======================================================================
* level_r.sp  master switching level of one slice of R
* ======================================================================

* One slice with 0.1 pF on Q, written apart from the slice bench. The
* clock starts high with D low, falls to preset the slice, and rises
* again after D has risen. ngspice's own measure reads the clock where
* M first falls through mid-supply after D rises. The test sets ramp.

.param vdd  = 5
.param ramp = 25n
.param flat = 25n
.csparam ramp = {ramp}
.csparam flat = {flat}
.temp 25
.options noinit

VPWR  vpwr  0 {vdd}
VGND  vgnd  0 0
VCLK  clk_n 0 PWL(0 {vdd} {flat} {vdd} {flat+ramp} 0 {2*flat+ramp} 0 {2*flat+2*ramp} {vdd})
VD    d     0 PWL(0 0 {1.5*flat+ramp} 0 {1.5*flat+ramp+1n} {vdd})
X1    d clk_n q vpwr vgnd sweep5v_flop_r
CQ    q 0 0.1p

.control
set num_threads=1
let from = 1.5*flat + ramp
let stop = 3*flat + 2*ramp
let step = ramp/500
tran $&step $&stop
meas tran cross_time when v(x1.m)=2.5 fall=1 from=$&from
meas tran master_high find v(clk_n) at=cross_time
quit
.endc

.end
