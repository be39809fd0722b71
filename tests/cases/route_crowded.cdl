* ======================================================================
* route_crowded.cdl  seven nets across one cut, one more than the rows
* ======================================================================

* Each net has N row contacts seven columns apart, so all seven tracks
* cross the middle of the slice and cannot share the six channel rows.

.subckt route_crowded D CLK_N Q VPWR VGND
XN1     N1    CLK_N N2    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2     N2    CLK_N N3    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3     N3    CLK_N N4    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN4     N4    CLK_N N5    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN5     N5    CLK_N N6    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN6     N6    CLK_N N7    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN7     N7    CLK_N N1    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN8     N1    CLK_N N2    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN9     N2    CLK_N N3    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN10    N3    CLK_N N4    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN11    N4    CLK_N N5    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN12    N5    CLK_N N6    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN13    N6    CLK_N N7    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1    D     CLK_N Q     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends route_crowded
