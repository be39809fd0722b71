# ======================================================================
# gate_input_swapped_i.toml  column order of I with D and CLK_N swapped
# ======================================================================

# The placer's first column order that routes for circuit I with
# tests/faults/d_clk_swapped.patch applied, as python3 -m sweepflop.route
# --cell sweep5v_flop_i --cdl on the patched schematic chose it. D drives
# the gates of T1 to T4, P1 and N5, and CLK_N reaches only the drains of
# T1 and T2. The test applies the patch to a copy of cells/flop_i.cdl.

cell      = "sweep5v_flop_i"
schematic = "cells/flop_i.cdl"

[[column]]
gate      = 1
n         = "XN5"
n_left    = "SA"
p         = "XT4"
p_left    = "SB"

[[column]]
gate      = 2
n         = "XN3"
n_left    = "SB"
p         = "XT3"
p_left    = "M"

[[column]]
gate      = 3
p         = "XP4"
p_left    = "SA"

[[column]]
gate      = 5
n         = "XN4"
n_left    = "VGND"

[[column]]
gate      = 6
p         = "XP5"
p_left    = "VPWR"

[[column]]
gate      = 7
p         = "XP5"
p_left    = "Q"

[[column]]
gate      = 8
n         = "XN2"
n_left    = "VGND"
p         = "XP3"
p_left    = "VPWR"

[[column]]
gate      = 9
n         = "XN2"
n_left    = "M"
p         = "XP3"
p_left    = "M"

[[column]]
gate      = 10
n         = "XN1"
n_left    = "VGND"

[[column]]
gate      = 11
p         = "XP1"
p_left    = "MB"

[[column]]
gate      = 12
p         = "XP2"
p_left    = "MA"

[[column]]
gate      = 13
n         = "XT2"
n_left    = "MB"

[[column]]
gate      = 14
n         = "XT1"
n_left    = "CLK_N"
