* ======================================================================
* energy_dead.sp  stand-in slice whose Q never moves
* ======================================================================

* Q is held low and VPWR feeds a resistor, so the slice draws power
* while it ignores D and CLK_N.

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND
RHOLD  Q     VGND  1k
RDRAW  VPWR  VGND  1meg
.ends sweep5v_flop_r
