# ======================================================================
# long_flop_i.toml  column order of circuit I with its long keepers
# ======================================================================

# One of the placer model's orders of I at channel density 5. None of
# the 52 orders at the placer's optimum of density 4 routes, because
# each breaks the riser rule, the CLK_N tie rule or both. XN2 stands
# under XP2's body, and XN3 and XP4 share one neck.

cell      = "sweep5v_flop_i"
schematic = "cells/flop_i.cdl"

[[column]]
gate      = 1
n         = "XT1"
n_left    = "MA"
p         = "XP3"
p_left    = "VPWR"

[[column]]
gate      = 2
n         = "XT2"
n_left    = "D"
p         = "XP3"
p_left    = "M"

[[column]]
gate      = 3
n         = "XN1"
n_left    = "MB"

[[column]]
gate      = 4
p         = "XP1"
p_left    = "MB"

[[column]]
gate      = 5
p         = "XP2"
p_left    = "MA"

[[column]]
gate      = 6
n         = "XN2"
n_left    = "VGND"

[[column]]
gate      = 7
n         = "XN2"
n_left    = "M"

[[column]]
gate      = 8
n         = "XN4"
n_left    = "VGND"
p         = "XP5"
p_left    = "VPWR"

[[column]]
gate      = 9
n         = "XN4"
n_left    = "Q"
p         = "XP5"
p_left    = "Q"

[[column]]
gate      = 10
n         = "XN3"
n_left    = "VGND"
p         = "XP4"
p_left    = "VPWR"

[[column]]
gate      = 13
p         = "XT3"
p_left    = "SA"

[[column]]
gate      = 14
n         = "XN5"
n_left    = "SA"
p         = "XT4"
p_left    = "M"
