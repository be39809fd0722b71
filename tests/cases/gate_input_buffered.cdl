* ======================================================================
* gate_input_buffered.cdl  D into one inverter, CLK_N on diffusion
* ======================================================================

* Q follows CLK_N while D is low and is held high while D is high. D
* drives the input inverter alone, so where its two gates share poly D
* has one gate contact, the via stack over it, and no met1 track.

.subckt gate_input_buffered D CLK_N Q VPWR VGND
XNI    DB    D     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPI    DB    D     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XNP    Q     DB    CLK_N VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPK    Q     DB    VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends gate_input_buffered
