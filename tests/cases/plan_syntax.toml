# ======================================================================
# plan_syntax.toml  a plan that is not TOML
# ======================================================================

cell         = "sweep5v_flop_r"
schematic    = cells/flop_r.cdl
