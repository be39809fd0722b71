* ======================================================================
* device_width.cdl  a device width that names no parameter
* ======================================================================

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND wclk=0.42 lgate=0.5
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclock} l={lgate}
.ends sweep5v_flop_r
