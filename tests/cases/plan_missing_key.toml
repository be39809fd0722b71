# ======================================================================
# plan_missing_key.toml  a plan without its schematic
# ======================================================================

cell         = "sweep5v_flop_r"

[[column]]
gate      = 10
n         = "XNCK"
n_left    = "CKB"
p         = "XPCK"
p_left    = "CKB"
contacts  = [0, 4]
