# ======================================================================
# plan_track_key.toml  a track without its row
# ======================================================================

cell         = "sweep5v_flop_r"
schematic    = "cells/flop_r.cdl"

[[column]]
gate      = 10
n         = "XNCK"
n_left    = "CKB"
p         = "XPCK"
p_left    = "CKB"
contacts  = [0, 4]

[[track]]
net = "CKB"
