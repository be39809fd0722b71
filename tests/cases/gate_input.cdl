* ======================================================================
* gate_input.cdl  D on gates only, CLK_N on diffusion
* ======================================================================

* A clock gate: Q follows CLK_N while D is low and is held low while D
* is high. D drives the gates of the input inverter, of XPP and of XNK
* and reaches no diffusion, so its via stack sits over its first gate.
* CLK_N drives no gate and reaches the sources of XNP and XPP, and each
* of its contact columns takes a via stack down to the met2 clock track
* on row 0.

.subckt gate_input D CLK_N Q VPWR VGND
XNI    DB    D     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPI    DB    D     VPWR  VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XNP    Q     DB    CLK_N VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPP    Q     D     CLK_N VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XNK    Q     D     VGND  VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends gate_input
