# ======================================================================
# plan_unknown_key.toml  a plan with a top key the loader lacks
# ======================================================================

cell         = "sweep5v_flop_r"
schematic    = "cells/flop_r.cdl"
row_pitch    = 0.48

[[column]]
gate      = 10
n         = "XNCK"
n_left    = "CKB"
p         = "XPCK"
p_left    = "CKB"
contacts  = [0, 4]
