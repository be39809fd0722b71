* ======================================================================
* flop_i_c.cdl  circuit I, reading C: clock gate in series with keeper
* ======================================================================

* Master transparent while CLK_N is high, slave while it is low. P1
* sits between keeper P2 and MA, so MA is held high only while CLK_N
* is low, and N1 holds MB low. No device joins MA to MB, so MB high and
* MA low are held by charge alone. The slave mirrors this with N5
* between keeper N3 and SB.

.subckt sweep5v_flop_i D CLK_N Q VPWR VGND wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5 lkeep_write=0.5 lkeep_hold=0.5

* ----------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------
XT1    D     CLK_N MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XT2    D     CLK_N MB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XP1    MA    CLK_N MK    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}
XP2    MK    M     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XN1    MB    M     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XP3    M     MA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN2    M     MB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

* ----------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------
XT3    M     CLK_N SA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XT4    M     CLK_N SB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XN5    SB    CLK_N SK    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wgate} l={lgate}
XN3    SK    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XP4    SA    Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XP5    Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN4    Q     SB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

.ends sweep5v_flop_i
