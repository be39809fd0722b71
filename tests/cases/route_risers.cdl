* ======================================================================
* route_risers.cdl  three crossing P nets above the Q stub
* ======================================================================

* XN1 puts the Q stub at position 4, between gate columns 1 and 2, and
* its li1 riser climbs to the data row 2. XP1 puts A on the P side of
* the same contact. A, B and C cross along the P row, so they take rows
* 3, 4 and 5, and each P riser costs a step for every row it comes down.
* C with four P contacts takes row 5. A with two would take row 3, but
* the riser rule holds it two rows clear of Q, at row 4, and B with three
* goes below it. The gates are all CLK_N with no N and P device in one
* column, so every gate contact stays on the clock row.

.subckt route_risers D CLK_N Q VPWR VGND
XN1    D     CLK_N Q     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1    A     CLK_N C     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP2    C     CLK_N B     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP3    B     CLK_N C     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP4    C     CLK_N B     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP5    B     CLK_N C     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP6    C     CLK_N B     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP7    B     CLK_N C     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP8    C     CLK_N A     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends route_risers
