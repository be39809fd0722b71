* ======================================================================
* device_twice.cdl  one device name given to two devices
* ======================================================================

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND wclk=0.42 lgate=0.5
XNCK   CKB   CLK_N VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w={wclk}  l={lgate}
XNCK   CKB   CLK_N VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wclk}  l={lgate}
.ends sweep5v_flop_r
