# ======================================================================
# route_crowded.toml  column order of seven crossing nets
# ======================================================================

cell      = "route_crowded"
schematic = "tests/cases/route_crowded.cdl"

[[column]]
gate      = 1
n         = "XN1"
n_left    = "N1"

[[column]]
gate      = 2
n         = "XN2"
n_left    = "N2"

[[column]]
gate      = 3
n         = "XN3"
n_left    = "N3"

[[column]]
gate      = 4
n         = "XN4"
n_left    = "N4"

[[column]]
gate      = 5
n         = "XN5"
n_left    = "N5"

[[column]]
gate      = 6
n         = "XN6"
n_left    = "N6"

[[column]]
gate      = 7
n         = "XN7"
n_left    = "N7"

[[column]]
gate      = 8
n         = "XN8"
n_left    = "N1"

[[column]]
gate      = 9
n         = "XN9"
n_left    = "N2"

[[column]]
gate      = 10
n         = "XN10"
n_left    = "N3"

[[column]]
gate      = 11
n         = "XN11"
n_left    = "N4"

[[column]]
gate      = 12
n         = "XN12"
n_left    = "N5"

[[column]]
gate      = 13
n         = "XN13"
n_left    = "N6"

[[column]]
gate      = 14
p         = "XP1"
p_left    = "D"
