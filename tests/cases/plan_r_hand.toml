# ======================================================================
# plan_r_hand.toml  hand column order of R, folded for the router
# ======================================================================

# The column order that drew R in the first frame, with each forward
# device folded in place into two fingers. It has no contact rows and
# no tracks, so the router gives it its track plan.

cell      = "sweep5v_flop_r"
schematic = "cells/flop_r.cdl"

[[column]]
gate      = 1
n         = "XNT1"
n_left    = "D"
p         = "XPT1"
p_left    = "D"

[[column]]
gate      = 2
n         = "XNG1"
n_left    = "MA"
p         = "XPG1"
p_left    = "MA"

[[column]]
gate      = 3
n         = "XNK1"
n_left    = "MF"
p         = "XPK1"
p_left    = "MF"

[[column]]
gate      = 4
n         = "XNF1"
n_left    = "VGND"
p         = "XPF1"
p_left    = "VPWR"

[[column]]
gate      = 5
n         = "XNF1"
n_left    = "M"
p         = "XPF1"
p_left    = "M"

[[column]]
gate      = 7
n         = "XNT3"
n_left    = "M"
p         = "XPT3"
p_left    = "M"

[[column]]
gate      = 8
n         = "XNG2"
n_left    = "SA"
p         = "XPG2"
p_left    = "SA"

[[column]]
gate      = 9
n         = "XNK2"
n_left    = "SF"
p         = "XPK2"
p_left    = "SF"

[[column]]
gate      = 10
n         = "XNF2"
n_left    = "VGND"
p         = "XPF2"
p_left    = "VPWR"

[[column]]
gate      = 11
n         = "XNF2"
n_left    = "Q"
p         = "XPF2"
p_left    = "Q"

[[column]]
gate      = 12
n         = "XNCK"
n_left    = "VGND"
p         = "XPCK"
p_left    = "VPWR"
