# ======================================================================
# route_spacing.toml  column order of the two crossing nets
# ======================================================================

cell      = "route_spacing"
schematic = "tests/cases/route_spacing.cdl"

[[column]]
gate      = 1
n         = "XN1"
n_left    = "A"

[[column]]
gate      = 2
n         = "XN2"
n_left    = "B"

[[column]]
gate      = 3
n         = "XN3"
n_left    = "A"

[[column]]
gate      = 6
p         = "XP1"
p_left    = "D"
