* ======================================================================
* flop_r.cdl  circuit R, conventional master-slave reference
* ======================================================================

* Captures D on the falling edge of CLK_N. The master is transparent
* while CLK_N is high, the slave while it is low.

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND wclk=0.42 wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XPCK   CKB   CLK_N VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}

* ----------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------
XNT1   D     CLK_N MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XPT1   D     CKB   MA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XNF1   M     MA    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}
XPF1   M     MA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XNK1   MF    M     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lgate}
XPK1   MF    M     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lgate}
XNG1   MF    CKB   MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wgate} l={lgate}
XPG1   MF    CLK_N MA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}

* ----------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------
XNT3   M     CKB   SA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XPT3   M     CLK_N SA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XNF2   Q     SA    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}
XPF2   Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XNK2   SF    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lgate}
XPK2   SF    Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lgate}
XNG2   SF    CLK_N SA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wgate} l={lgate}
XPG2   SF    CKB   SA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}

.ends sweep5v_flop_r
