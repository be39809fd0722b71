* ======================================================================
* place_long_keeper.cdl  one latch node held by a long keeper
* ======================================================================

* XNK holds A low against the pass device XNT. Its length spans two gate
* columns at the default and three at 2.42 um. The P devices give the
* inverter its pull-up and A its weak pull-up.

.subckt place_long_keeper D CLK_N Q VPWR VGND wkeep=0.42 lkeep=1.46
XNT    D     CLK_N A     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.84    l=0.5
XNK    A     Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep}
XNF    Q     A     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.84    l=0.5
XPF    Q     A     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84    l=0.5
XPK    A     Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42    l=0.5
.ends place_long_keeper
