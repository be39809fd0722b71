* ======================================================================
* flop_ii.cdl  circuit II with one clock inverter per slice
* ======================================================================

* Both stages are the master of circuit I, reading A. The master runs
* on CLK_N and the slave on CKB from the slice's one clock inverter,
* so the slave is transparent while CLK_N is low. Sixteen transistors,
* as the study counts.

* The defaults are the study's sizing, the seed of the least-change
* search, with N1 and N3 1.46 um long and N3 0.63 um wide
* (doc/readings.rst, Section 5.6). lkeep_write sets N1 and N3, the
* keepers that the NMOS pass devices overpower, and wkeep_slave sets N3's
* width. Shorter keepers leave MB and SB under the next NMOS's threshold
* with cold slow transistors at 3.0 V, and a narrower N3 opens the slave
* so early in a slow CLK_N edge that Q races through the next master.

.subckt sweep5v_flop_ii D CLK_N Q VPWR VGND wclk=0.42 wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5 lkeep_write=1.46 lkeep_hold=0.5 wkeep_slave=0.63

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XPCK   CKB   CLK_N VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}

* ----------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------
XT1    D     CLK_N MA    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XT2    D     CLK_N MB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wpass} l={lgate}
XP1    MA    CLK_N MB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wgate} l={lgate}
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
XN3    SB    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep_slave} l={lkeep_write}
XP5    Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN4    Q     SB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wfwd}  l={lgate}

.ends sweep5v_flop_ii
