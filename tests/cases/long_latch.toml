# ======================================================================
# long_latch.toml  column order of the long keeper latch
# ======================================================================

# XNK covers columns 2 to 4 and XPK columns 2 and 3, joined by one poly
# neck at column 2. XPF covers columns 4 and 5, over the end of XNK and
# above XNF at column 5.

cell      = "long_latch"
schematic = "tests/cases/long_latch.cdl"

[[column]]
gate      = 1
n         = "XNT"
n_left    = "D"

[[column]]
gate      = 2
n         = "XNK"
n_left    = "A"
p         = "XPK"
p_left    = "A"

[[column]]
gate      = 4
p         = "XPF"
p_left    = "VPWR"

[[column]]
gate      = 5
n         = "XNF"
n_left    = "VGND"
