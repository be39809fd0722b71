* ======================================================================
* energy_switch_flop.sp  stand-in slice of ideal switches
* ======================================================================

* A master and a slave switch capture D on the falling CLK_N edge, and a
* buffer moves their charge, so that only the output switches draw on
* VPWR. Each rise of Q then takes C V^2 from VPWR, and nothing else does.
* The switches turn at 2.9 V and 3.1 V, which suits a 5 V supply, and
* their 10 kohm on-resistance gives Q a 1 ns time constant.

.subckt sweep5v_flop_r D CLK_N Q VPWR VGND
SMASTER  D     M     CLK_N  VGND   ideal
CM       M     VGND  1f
EM       MB    VGND  M      VGND   1
SSLAVE   MB    S     VPWR   CLK_N  ideal
CS       S     VGND  1f
SUP      VPWR  Q     S      VGND   ideal
SDOWN    Q     VGND  VPWR   S      ideal
.model ideal sw vt=3 vh=0.1 ron=10k roff=1e12
.ends sweep5v_flop_r
