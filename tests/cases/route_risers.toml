# ======================================================================
# route_risers.toml  column order of the P nets above Q
# ======================================================================

cell      = "route_risers"
schematic = "tests/cases/route_risers.cdl"

[[column]]
gate      = 1
n         = "XN1"
n_left    = "D"

[[column]]
gate      = 2
p         = "XP1"
p_left    = "A"

[[column]]
gate      = 3
p         = "XP2"
p_left    = "C"

[[column]]
gate      = 4
p         = "XP3"
p_left    = "B"

[[column]]
gate      = 5
p         = "XP4"
p_left    = "C"

[[column]]
gate      = 6
p         = "XP5"
p_left    = "B"

[[column]]
gate      = 7
p         = "XP6"
p_left    = "C"

[[column]]
gate      = 8
p         = "XP7"
p_left    = "B"

[[column]]
gate      = 9
p         = "XP8"
p_left    = "C"
