* ======================================================================
* long_latch.cdl  latch node held by long keepers of unequal spans
* ======================================================================

* XNT writes D into A, and the inverter XNF and XPF drives Q from A.
* The keepers XNK and XPK are both gated by Q, XNK over three gate
* columns and XPK over two, so they may share one poly column. XPF is
* long too, so that an N gate stands under a long P body and a P gate
* over a long N body. lkeep sets XNK alone.

.subckt long_latch D CLK_N Q VPWR VGND lkeep=2.42
XNT    D     CLK_N A     VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XNK    A     Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={lkeep}
XNF    Q     A     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XPK    A     Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.46
XPF    Q     A     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1.46
.ends long_latch
