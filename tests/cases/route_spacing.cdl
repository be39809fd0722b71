* ======================================================================
* route_spacing.cdl  two crossing nets that want one channel row
* ======================================================================

* A and B alternate along the N row, so their tracks overlap in x. Both
* are cheapest on the lowest free row, and only met1 spacing keeps them
* on two rows. The P device gives the router its D and Q contacts.

.subckt route_spacing D CLK_N Q VPWR VGND
XN1    A     CLK_N B     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2    B     CLK_N A     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3    A     CLK_N B     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1    D     CLK_N Q     VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends route_spacing
