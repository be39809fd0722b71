* ======================================================================
* no_slice.cdl  a clock inverter and no slice subcircuit
* ======================================================================

.subckt sweep5v_inverter A Y VPWR VGND wclk=0.42 lgate=0.5
XN     Y     A     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XP     Y     A     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}
.ends sweep5v_inverter
