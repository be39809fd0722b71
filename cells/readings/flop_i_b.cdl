* ======================================================================
* flop_i_b.cdl  circuit I, reading B: keepers on the opposite nodes
* ======================================================================

* Master transparent while CLK_N is high, slave while it is low. P2
* holds MB high and N1 holds MA low, the opposite nodes of reading A,
* and P1 joins MA to MB while CLK_N is low.

.subckt sweep5v_flop_i D CLK_N Q VPWR VGND wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5 lkeep_write=0.5 lkeep_hold=0.5

* ----------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------
XT1    D     CLK_N MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XT2    D     CLK_N MB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XP1    MA    CLK_N MB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}
XP2    MB    M     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XN1    MA    M     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XP3    M     MA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN2    M     MB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

* ----------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------
XT3    M     CLK_N SA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XT4    M     CLK_N SB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XN5    SA    CLK_N SB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wgate} l={lgate}
XP4    SB    Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XN3    SA    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XP5    Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN4    Q     SB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

.ends sweep5v_flop_i
