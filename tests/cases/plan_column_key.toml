# ======================================================================
# plan_column_key.toml  a gate column with a misspelt key
# ======================================================================

cell         = "sweep5v_flop_r"
schematic    = "cells/flop_r.cdl"

[[column]]
gate      = 10
n         = "XNCK"
n_left    = "CKB"
p         = "XPCK"
p_left    = "CKB"
contact   = [0, 4]
