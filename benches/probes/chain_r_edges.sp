chain_r_edges: three-slice chain of circuit R under slow clock edges
* ======================================================================
* chain_r_edges.sp  chain of circuit R against clock edge time
* ======================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/flop_r.cdl
.temp 25
.options noinit

* ----------------------------------------------------------------------
* Bench conditions
* ----------------------------------------------------------------------
* The edge is the full 0 to 100 % ramp of the clock source. Its 50 %
* points keep a 50 % duty cycle, falling edge n centred on n x period.
.param vdd    = 5
.param period = 100n
.param edge   = 2n
.param load   = 0.1p
.csparam vdd    = {vdd}
.csparam period = {period}
.csparam edge   = {edge}

* ----------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------
VPWR  vpwr  0 {vdd}
VGND  vgnd  0 0
VCLK  clk_n 0 PULSE({vdd} 0 {period-edge/2} {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------
* Data pattern
* ----------------------------------------------------------------------
* Bit n is captured by falling edge n. D moves a quarter period after
* each falling edge, in the middle of the low phase, so that even a
* 25 ns edge is over before D changes.
* Bits 1 to 15 are 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
VD    d0    0 PWL(0 0
+                 125n 0      126n {vdd}
+                 225n {vdd}  226n 0
+                 425n 0      426n {vdd}
+                 625n {vdd}  626n 0
+                 725n 0      726n {vdd}
+                 825n {vdd}  826n 0
+                 1125n 0     1126n {vdd}
+                 1425n {vdd} 1426n 0)

* ----------------------------------------------------------------------
* Three-slice chain
* ----------------------------------------------------------------------
X1    d0 clk_n q1 vpwr vgnd sweep5v_flop_r
X2    q1 clk_n q2 vpwr vgnd sweep5v_flop_r
X3    q2 clk_n q3 vpwr vgnd sweep5v_flop_r
C1    q1 0 {load}
C2    q2 0 {load}
C3    q3 0 {load}

* ----------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------
* Slice k's Q is read 2 ns before falling edge m starts and must equal
* bit m - k. Samples whose bit lies outside the pattern are skipped.
.control
set num_threads=1
tran 100p 1850n 0 100p
linearize v(q1) v(q2) v(q3)

compose bits values 0 1 0 0 1 1 0 1 0 0 0 1 1 1 0
let step         = 100p
let errors       = 0
let checked      = 0
let first_slice  = 0
let first_cycle  = 0

let m = 2
while m le 18
  let index = floor((m*period - edge/2 - 2n)/step + 0.5)
  let k = 1
  while k le 3
    let n = m - k
    if n ge 1
      if n le 15
        let got = v(q$&k)[index] gt vdd/2
        let want = bits[n-1]
        let checked = checked + 1
        if got ne want
          let errors = errors + 1
          if first_slice eq 0
            let first_slice = k
            let first_cycle = m
          end
        end
      end
    end
    let k = k + 1
  end
  let m = m + 1
end

let edge_ns = edge*1e9
echo "edge_ns = $&edge_ns"
echo "checked_bits = $&checked"
echo "shift_errors = $&errors"
echo "first_wrong_slice = $&first_slice"
echo "first_wrong_cycle = $&first_cycle"
quit
.endc

.end
