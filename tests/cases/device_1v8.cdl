* ======================================================================
* device_1v8.cdl  a 1.8 V device inside a 5 V slice
* ======================================================================

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND wclk=0.42 lgate=0.5
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_01v8 w={wclk}  l={lgate}
.ends sweep5v_flop_r
