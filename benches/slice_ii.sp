slice_ii: three-slice chain, one slice, switching levels and retention of circuit II
* ======================================================================
* slice_ii.sp  chain, levels and retention of circuit II
* ======================================================================

* Written by python3 -m sweepflop.bench; change the generator, not this file.

* python3 -m sweepflop.bench run puts the includes of header.spice and
* cells.spice, which signoff writes into the run folder, below the title.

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
* Three-slice chain
* ----------------------------------------------------------------------
X1          d           clk_n  q1  vpwr  vgnd  sweep5v_flop_ii
X2          q1          clk_n  q2  vpwr  vgnd  sweep5v_flop_ii
X3          q2          clk_n  q3  vpwr  vgnd  sweep5v_flop_ii
C1          q1          0      1e-13
C2          q2          0      1e-13
C3          q3          0      1e-13

* ----------------------------------------------------------------------
* Retention sources on slice 1
* ----------------------------------------------------------------------
* Each stored net gets an opposing current and a charge kick, both
* zero until a retention run gives them their points.
Ioppose_ma  x1.ma       0  PWL(0 0)
Ikick_ma    x1.ma       0  PWL(0 0)
Ioppose_mb  x1.mb       0  PWL(0 0)
Ikick_mb    x1.mb       0  PWL(0 0)
Ioppose_m   x1.m        0  PWL(0 0)
Ikick_m     x1.m        0  PWL(0 0)
Ioppose_sa  x1.sa       0  PWL(0 0)
Ikick_sa    x1.sa       0  PWL(0 0)
Ioppose_sb  x1.sb       0  PWL(0 0)
Ikick_sb    x1.sb       0  PWL(0 0)
Ioppose_q1  q1          0  PWL(0 0)
Ikick_q1    q1          0  PWL(0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

* Gear integration with tight error control in every run. The
* trapezoidal rule rings after a latch flips and on the supply current
* of a held slice, and looser Gear steps jump a latch between states
* within one step of a slow ramp. Either would cross mid-supply twice.
option method=gear reltol=1e-4 trtol=1

* Every run starts from its sources' first values without an operating
* point, which on a latch would land on either state, and its preset
* phase then writes the state.

* chain at 2 ns edges
alter @vclock[pwl] = [ 0 1 9.9e-08 1 1.01e-07 0 1.49e-07 0 1.51e-07 1 1.99e-07 1 2.01e-07 0 2.49e-07 0 2.51e-07 1 2.99e-07 1 3.01e-07 0 3.49e-07 0 3.51e-07 1 3.99e-07 1 4.01e-07 0 4.49e-07 0 4.51e-07 1 4.99e-07 1 5.01e-07 0 5.49e-07 0 5.51e-07 1 5.99e-07 1 6.01e-07 0 6.49e-07 0 6.51e-07 1 6.99e-07 1 7.01e-07 0 7.49e-07 0 7.51e-07 1 7.99e-07 1 8.01e-07 0 8.49e-07 0 8.51e-07 1 8.99e-07 1 9.01e-07 0 9.49e-07 0 9.51e-07 1 9.99e-07 1 1.001e-06 0 1.049e-06 0 1.051e-06 1 1.099e-06 1 1.101e-06 0 1.149e-06 0 1.151e-06 1 1.199e-06 1 1.201e-06 0 1.249e-06 0 1.251e-06 1 1.299e-06 1 1.301e-06 0 1.349e-06 0 1.351e-06 1 1.399e-06 1 1.401e-06 0 1.449e-06 0 1.451e-06 1 1.499e-06 1 1.501e-06 0 1.549e-06 0 1.551e-06 1 1.599e-06 1 1.601e-06 0 1.649e-06 0 1.651e-06 1 1.699e-06 1 1.701e-06 0 1.749e-06 0 1.751e-06 1 1.799e-06 1 1.801e-06 0 1.849e-06 0 ]
alter @vdata[pwl] = [ 0 0 1.25e-07 0 1.26e-07 1 2.25e-07 1 2.26e-07 0 4.25e-07 0 4.26e-07 1 6.25e-07 1 6.26e-07 0 7.25e-07 0 7.26e-07 1 8.25e-07 1 8.26e-07 0 1.125e-06 0 1.126e-06 1 1.425e-06 1 1.426e-06 0 ]
tran 5e-10 1.85e-06 0 5e-10 uic
wrdata chain_2ns.txt v(vpwr) v(clk_n) v(d) v(q1) v(q2) v(q3)

* chain at 25 ns edges
alter @vclock[pwl] = [ 0 1 8.75e-08 1 1.125e-07 0 1.375e-07 0 1.625e-07 1 1.875e-07 1 2.125e-07 0 2.375e-07 0 2.625e-07 1 2.875e-07 1 3.125e-07 0 3.375e-07 0 3.625e-07 1 3.875e-07 1 4.125e-07 0 4.375e-07 0 4.625e-07 1 4.875e-07 1 5.125e-07 0 5.375e-07 0 5.625e-07 1 5.875e-07 1 6.125e-07 0 6.375e-07 0 6.625e-07 1 6.875e-07 1 7.125e-07 0 7.375e-07 0 7.625e-07 1 7.875e-07 1 8.125e-07 0 8.375e-07 0 8.625e-07 1 8.875e-07 1 9.125e-07 0 9.375e-07 0 9.625e-07 1 9.875e-07 1 1.0125e-06 0 1.0375e-06 0 1.0625e-06 1 1.0875e-06 1 1.1125e-06 0 1.1375e-06 0 1.1625e-06 1 1.1875e-06 1 1.2125e-06 0 1.2375e-06 0 1.2625e-06 1 1.2875e-06 1 1.3125e-06 0 1.3375e-06 0 1.3625e-06 1 1.3875e-06 1 1.4125e-06 0 1.4375e-06 0 1.4625e-06 1 1.4875e-06 1 1.5125e-06 0 1.5375e-06 0 1.5625e-06 1 1.5875e-06 1 1.6125e-06 0 1.6375e-06 0 1.6625e-06 1 1.6875e-06 1 1.7125e-06 0 1.7375e-06 0 1.7625e-06 1 1.7875e-06 1 1.8125e-06 0 1.8375e-06 0 ]
alter @vdata[pwl] = [ 0 0 1.25e-07 0 1.26e-07 1 2.25e-07 1 2.26e-07 0 4.25e-07 0 4.26e-07 1 6.25e-07 1 6.26e-07 0 7.25e-07 0 7.26e-07 1 8.25e-07 1 8.26e-07 0 1.125e-06 0 1.126e-06 1 1.425e-06 1 1.426e-06 0 ]
tran 5e-10 1.85e-06 0 5e-10 uic
wrdata chain_25ns.txt v(vpwr) v(clk_n) v(d) v(q1) v(q2) v(q3)

* levels with 25 ns clock ramps
alter @vclock[pwl] = [ 0 1 2.5e-08 1 5e-08 0 7.5e-08 0 1e-07 1 1.25e-07 1 1.5e-07 0 1.75e-07 0 2e-07 1 2.25e-07 1 2.5e-07 0 ]
alter @vdata[pwl] = [ 0 0 6.25e-08 0 6.35e-08 1 1.625e-07 1 1.635e-07 0 ]
tran 1e-10 2.75e-07 0 1e-10 uic
wrdata levels_25ns.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)

* retention, 0 stored, CLK_N parked low
alter @vclock[pwl] = [ 0 1 5e-08 1 5.2e-08 0 1e-07 0 1.02e-07 1 1.5e-07 1 1.52e-07 0 ]
alter @vdata[pwl] = [ 0 0 2.5e-07 0 2.51e-07 1 ]
alter @ioppose_ma[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_ma[pwl] = [ 0 0 5.505e-06 0 5.50501e-06 -0.000111111111111 5.50509e-06 -0.000111111111111 5.5051e-06 0 ]
alter @ioppose_mb[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_mb[pwl] = [ 0 0 5.555e-06 0 5.55501e-06 -0.000111111111111 5.55509e-06 -0.000111111111111 5.5551e-06 0 ]
alter @ioppose_m[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_m[pwl] = [ 0 0 5.605e-06 0 5.60501e-06 0.000111111111111 5.60509e-06 0.000111111111111 5.6051e-06 0 ]
alter @ioppose_sa[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_sa[pwl] = [ 0 0 5.655e-06 0 5.65501e-06 0.000111111111111 5.65509e-06 0.000111111111111 5.6551e-06 0 ]
alter @ioppose_sb[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_sb[pwl] = [ 0 0 5.705e-06 0 5.70501e-06 0.000111111111111 5.70509e-06 0.000111111111111 5.7051e-06 0 ]
alter @ioppose_q1[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_q1[pwl] = [ 0 0 5.755e-06 0 5.75501e-06 -0.000111111111111 5.75509e-06 -0.000111111111111 5.7551e-06 0 ]
tran 1n 5.805e-06 0 5e-09 uic
wrdata hold_0low.txt v(vpwr) v(clk_n) i(vpwr) v(x1.ma) v(x1.mb) v(x1.m) v(x1.sa) v(x1.sb) v(q1)

* retention, 0 stored, CLK_N parked high
alter @vclock[pwl] = [ 0 1 5e-08 1 5.2e-08 0 1e-07 0 1.02e-07 1 1.5e-07 1 1.52e-07 0 2e-07 0 2.02e-07 1 ]
alter @vdata[pwl] = [ 0 0 2.5e-07 0 2.51e-07 1 ]
alter @ioppose_ma[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_ma[pwl] = [ 0 0 5.505e-06 0 5.50501e-06 0.000111111111111 5.50509e-06 0.000111111111111 5.5051e-06 0 ]
alter @ioppose_mb[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_mb[pwl] = [ 0 0 5.555e-06 0 5.55501e-06 0.000111111111111 5.55509e-06 0.000111111111111 5.5551e-06 0 ]
alter @ioppose_m[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_m[pwl] = [ 0 0 5.605e-06 0 5.60501e-06 -0.000111111111111 5.60509e-06 -0.000111111111111 5.6051e-06 0 ]
alter @ioppose_sa[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_sa[pwl] = [ 0 0 5.655e-06 0 5.65501e-06 0.000111111111111 5.65509e-06 0.000111111111111 5.6551e-06 0 ]
alter @ioppose_sb[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_sb[pwl] = [ 0 0 5.705e-06 0 5.70501e-06 0.000111111111111 5.70509e-06 0.000111111111111 5.7051e-06 0 ]
alter @ioppose_q1[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_q1[pwl] = [ 0 0 5.755e-06 0 5.75501e-06 -0.000111111111111 5.75509e-06 -0.000111111111111 5.7551e-06 0 ]
tran 1n 5.805e-06 0 5e-09 uic
wrdata hold_0high.txt v(vpwr) v(clk_n) i(vpwr) v(x1.ma) v(x1.mb) v(x1.m) v(x1.sa) v(x1.sb) v(q1)

* retention, 1 stored, CLK_N parked low
alter @vclock[pwl] = [ 0 1 5e-08 1 5.2e-08 0 1e-07 0 1.02e-07 1 1.5e-07 1 1.52e-07 0 ]
alter @vdata[pwl] = [ 0 1 2.5e-07 1 2.51e-07 0 ]
alter @ioppose_ma[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_ma[pwl] = [ 0 0 5.505e-06 0 5.50501e-06 0.000111111111111 5.50509e-06 0.000111111111111 5.5051e-06 0 ]
alter @ioppose_mb[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_mb[pwl] = [ 0 0 5.555e-06 0 5.55501e-06 0.000111111111111 5.55509e-06 0.000111111111111 5.5551e-06 0 ]
alter @ioppose_m[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_m[pwl] = [ 0 0 5.605e-06 0 5.60501e-06 -0.000111111111111 5.60509e-06 -0.000111111111111 5.6051e-06 0 ]
alter @ioppose_sa[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_sa[pwl] = [ 0 0 5.655e-06 0 5.65501e-06 -0.000111111111111 5.65509e-06 -0.000111111111111 5.6551e-06 0 ]
alter @ioppose_sb[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_sb[pwl] = [ 0 0 5.705e-06 0 5.70501e-06 -0.000111111111111 5.70509e-06 -0.000111111111111 5.7051e-06 0 ]
alter @ioppose_q1[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_q1[pwl] = [ 0 0 5.755e-06 0 5.75501e-06 0.000111111111111 5.75509e-06 0.000111111111111 5.7551e-06 0 ]
tran 1n 5.805e-06 0 5e-09 uic
wrdata hold_1low.txt v(vpwr) v(clk_n) i(vpwr) v(x1.ma) v(x1.mb) v(x1.m) v(x1.sa) v(x1.sb) v(q1)

* retention, 1 stored, CLK_N parked high
alter @vclock[pwl] = [ 0 1 5e-08 1 5.2e-08 0 1e-07 0 1.02e-07 1 1.5e-07 1 1.52e-07 0 2e-07 0 2.02e-07 1 ]
alter @vdata[pwl] = [ 0 1 2.5e-07 1 2.51e-07 0 ]
alter @ioppose_ma[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_ma[pwl] = [ 0 0 5.505e-06 0 5.50501e-06 -0.000111111111111 5.50509e-06 -0.000111111111111 5.5051e-06 0 ]
alter @ioppose_mb[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_mb[pwl] = [ 0 0 5.555e-06 0 5.55501e-06 -0.000111111111111 5.55509e-06 -0.000111111111111 5.5551e-06 0 ]
alter @ioppose_m[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_m[pwl] = [ 0 0 5.605e-06 0 5.60501e-06 0.000111111111111 5.60509e-06 0.000111111111111 5.6051e-06 0 ]
alter @ioppose_sa[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_sa[pwl] = [ 0 0 5.655e-06 0 5.65501e-06 -0.000111111111111 5.65509e-06 -0.000111111111111 5.6551e-06 0 ]
alter @ioppose_sb[pwl] = [ 0 0 5e-07 0 5.01e-07 -1e-08 ]
alter @ikick_sb[pwl] = [ 0 0 5.705e-06 0 5.70501e-06 -0.000111111111111 5.70509e-06 -0.000111111111111 5.7051e-06 0 ]
alter @ioppose_q1[pwl] = [ 0 0 5e-07 0 5.01e-07 1e-08 ]
alter @ikick_q1[pwl] = [ 0 0 5.755e-06 0 5.75501e-06 0.000111111111111 5.75509e-06 0.000111111111111 5.7551e-06 0 ]
tran 1n 5.805e-06 0 5e-09 uic
wrdata hold_1high.txt v(vpwr) v(clk_n) i(vpwr) v(x1.ma) v(x1.mb) v(x1.m) v(x1.sa) v(x1.sb) v(q1)

* ----------------------------------------------------------------------
* One slice for the quasi-static ramps
* ----------------------------------------------------------------------
* The ramps run on slice 1 alone, with its 0.1 pF load and without the
* next slice's input, at a third of the chain's cost. Its circuit loads
* the same header, whose seed gives slice 1 the same mismatch here as
* in the chain, since that slice's devices are drawn first.
circbyline slice_ii one slice
circbyline .include header.spice
circbyline .include cells.spice
circbyline VPWR        vpwr        0  {vdd}
circbyline VGND        vgnd        0  0
circbyline Vclock      clock_unit  0  PWL(0 0)
circbyline Vdata       data_unit   0  PWL(0 0)
circbyline Eclock      clk_n       0  clock_unit 0 {vdd}
circbyline Edata       d           0  data_unit  0 {vdd}
circbyline X1          d           clk_n  q1  vpwr  vgnd  sweep5v_flop_ii
circbyline C1          q1          0      1e-13
circbyline .end
option numdgt=15
option method=gear reltol=1e-4 trtol=1

* levels with 2.5 us clock ramps
alter @vclock[pwl] = [ 0 1 2e-07 1 2.7e-06 0 2.9e-06 0 5.4e-06 1 5.6e-06 1 8.1e-06 0 8.3e-06 0 1.08e-05 1 1.1e-05 1 1.35e-05 0 ]
alter @vdata[pwl] = [ 0 0 2.8e-06 0 2.801e-06 1 8.2e-06 1 8.201e-06 0 ]
tran 2.5e-09 1.37e-05 0 2.5e-09 uic
wrdata levels_2p5us.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)

* levels with 25 us clock ramps
alter @vclock[pwl] = [ 0 1 2e-07 1 2.52e-05 0 2.54e-05 0 5.04e-05 1 5.06e-05 1 7.56e-05 0 7.58e-05 0 0.0001008 1 0.000101 1 0.000126 0 ]
alter @vdata[pwl] = [ 0 0 2.53e-05 0 2.5301e-05 1 7.57e-05 1 7.5701e-05 0 ]
tran 2.5e-08 0.0001262 0 2.5e-08 uic
wrdata levels_25us.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)

* levels with 250 us clock ramps
alter @vclock[pwl] = [ 0 1 2e-07 1 0.0002502 0 0.0002504 0 0.0005004 1 0.0005006 1 0.0007506 0 0.0007508 0 0.0010008 1 0.001001 1 0.001251 0 ]
alter @vdata[pwl] = [ 0 0 0.0002503 0 0.000250301 1 0.0007507 1 0.000750701 0 ]
tran 2.5e-07 0.0012512 0 2.5e-07 uic
wrdata levels_250us.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)

* levels with 2500 us clock ramps
alter @vclock[pwl] = [ 0 1 2e-07 1 0.0025002 0 0.0025004 0 0.0050004 1 0.0050006 1 0.0075006 0 0.0075008 0 0.0100008 1 0.010001 1 0.012501 0 ]
alter @vdata[pwl] = [ 0 0 0.0025003 0 0.002500301 1 0.0075007 1 0.007500701 0 ]
tran 2.5e-06 0.0125012 0 2.5e-06 uic
wrdata levels_2500us.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)
.endc

.end
