* ======================================================================
* flop_ii_two.cdl  circuit II with one clock inverter per latch
* ======================================================================

* Both stages are the master of circuit I, reading A, and each has its
* own clock inverter. The slave runs on CKB, the inverse of CLK_N, and
* the master on CKM, the inverse of CKB, so the master is transparent
* while CLK_N is high. Eighteen transistors.

.subckt sweep5v_flop_ii D CLK_N Q VPWR VGND wclk=0.42 wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5 lkeep_write=0.5 lkeep_hold=0.5

* ----------------------------------------------------------------------
* Clock inverters
* ----------------------------------------------------------------------
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XPCK   CKB   CLK_N VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}
XNCM   CKM   CKB   VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XPCM   CKM   CKB   VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}

* ----------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------
XT1    D     CKM   MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XT2    D     CKM   MB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XP1    MA    CKM   MB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}
XP2    MA    M     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XN1    MB    M     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XP3    M     MA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN2    M     MB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

* ----------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------
XT3    M     CKB   SA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XT4    M     CKB   SB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XP6    SA    CKB   SB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}
XP4    SA    Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XN3    SB    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XP5    Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN4    Q     SB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

.ends sweep5v_flop_ii
