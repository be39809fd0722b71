* ======================================================================
* place_crowded.cdl  eight devices that share no diffusion net
* ======================================================================

* No two devices can abut, so the row needs eight gate columns and seven
* breaks, one more than the frame's fourteen.

.subckt place_crowded D CLK_N Q VPWR VGND
XN1     D     CLK_N N1    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2     N2    CLK_N N3    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3     N4    CLK_N N5    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN4     N6    CLK_N N7    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN5     N8    CLK_N N9    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN6     N10   CLK_N N11   VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN7     N12   CLK_N N13   VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN8     N14   CLK_N Q     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends place_crowded
