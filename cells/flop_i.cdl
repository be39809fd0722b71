* ======================================================================
* flop_i.cdl  circuit I, reading A: keepers on the pass nodes
* ======================================================================

* Master transparent while CLK_N is high, slave while it is low. P2
* holds MA high and N1 holds MB low, and P1 joins MA to MB while CLK_N
* is low, so each node reaches its other keeper through P1.

* The keepers are those of the seed of the least-change search, all
* four at 2.42 um, the longest gate of three gate columns, where the
* study's sizing has 0.5 um (doc/readings.rst, Section 5). lkeep_write
* sets N1 and P4, the keepers that the pass devices overpower, and
* lkeep_hold sets P2 and N3.

* wdown and ldown size XN4, which pulls Q down. The PMOS pass pair can
* take SB only to a PMOS threshold above the low M, and at 3 V with cold
* or slow transistors a study-sized XN4 then holds Q low against XP5.
* XN4 is therefore 0.42 um wide and 1.46 um long, the longest gate of
* two columns, where the study has 1.68 um and 0.5 um. Every other
* width is the study's.

.subckt sweep5v_flop_i D CLK_N Q VPWR VGND wpass=0.84 wgate=0.84 wkeep=0.42 wfwd=1.68 lgate=0.5 lkeep_write=2.42 lkeep_hold=2.42 wdown=0.42 ldown=1.46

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
XT3    M     CLK_N SA    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XT4    M     CLK_N SB    VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wpass} l={lgate}
XN5    SA    CLK_N SB    VGND sky130_fd_pr__nfet_g5v0d10v5 w={wgate} l={lgate}
XP4    SA    Q     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wkeep} l={lkeep_write}
XN3    SB    Q     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wkeep} l={lkeep_hold}
XP5    Q     SA    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wfwd}  l={lgate}
XN4    Q     SB    VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wdown} l={ldown}

.ends sweep5v_flop_i
