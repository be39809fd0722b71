* ======================================================================
* place_long_full.cdl  five long devices in one chain of diffusion
* ======================================================================

* The chain shares every diffusion, so it needs exactly the columns that
* its gates cover. Four gates of 2.42 um and one of 1.46 um fill the
* fourteen columns, and a fifth gate of 2.42 um needs a fifteenth.

.subckt place_long_full D CLK_N Q VPWR VGND llast=1.46
XN1    D     CLK_N N1    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN2    N1    CLK_N N2    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN3    N2    CLK_N N3    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN4    N3    CLK_N N4    VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.42
XN5    N4    CLK_N Q     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={llast}
.ends place_long_full
