* ======================================================================
* harness_divider.sp  two-resistor divider for harness jobs
* ======================================================================

.subckt harness_divider top mid bottom
R1  top  mid     1k
R2  mid  bottom  1k
.ends harness_divider
