# ======================================================================
# long_flop_i.toml  column order of circuit I with its long keepers
# ======================================================================

# The placer's order of I that the router draws, at channel density 5,
# copied from build/place/sweep5v_flop_i.toml. XN4 is one 1.46 um body
# over columns 8 and 9, and XT2 and XN1 stand under XP2's 2.42 um body.

cell      = "sweep5v_flop_i"
schematic = "cells/flop_i.cdl"

[[column]]
gate      = 1
n         = "XT1"
n_left    = "MA"
p         = "XP2"
p_left    = "VPWR"

[[column]]
gate      = 2
n         = "XT2"
n_left    = "D"

[[column]]
gate      = 3
n         = "XN1"
n_left    = "MB"

[[column]]
gate      = 4
p         = "XP1"
p_left    = "MA"

[[column]]
gate      = 6
n         = "XN2"
n_left    = "VGND"
p         = "XP3"
p_left    = "VPWR"

[[column]]
gate      = 7
n         = "XN2"
n_left    = "M"
p         = "XP3"
p_left    = "M"

[[column]]
gate      = 8
n         = "XN4"
n_left    = "VGND"
p         = "XP5"
p_left    = "VPWR"

[[column]]
gate      = 9
p         = "XP5"
p_left    = "Q"

[[column]]
gate      = 10
p         = "XP4"
p_left    = "VPWR"

[[column]]
gate      = 11
n         = "XN5"
n_left    = "SA"

[[column]]
gate      = 12
n         = "XN3"
n_left    = "SB"

[[column]]
gate      = 13
p         = "XT3"
p_left    = "SA"

[[column]]
gate      = 14
p         = "XT4"
p_left    = "M"
