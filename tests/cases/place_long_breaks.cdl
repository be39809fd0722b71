* ======================================================================
* place_long_breaks.cdl  four long devices that share no diffusion net
* ======================================================================

* No two devices can abut, so the row needs three diffusion breaks. At
* the default lengths the gates cover 12 columns and the breaks make 15.
* With the first gate at 1.46 um they cover 11 and the row makes 14.

.subckt place_long_breaks D CLK_N Q VPWR VGND lfirst=2.42
XN1    D     CLK_N N1    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={lfirst}
XN2    N2    CLK_N N3    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN3    N4    CLK_N N5    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN4    N6    CLK_N Q     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
.ends place_long_breaks
