# ======================================================================
# gate_input_buffered.toml  column order with the pads at their limits
# ======================================================================

# The D pad over the shared input gate at position 3 has the DB stub at
# position 4 beside it, and the CLK_N stub at position 8 has its pad one
# step past DB's gate at 7. Q comes down to the data row above that
# stub, two rows clear of the CLK_N riser.

cell      = "gate_input_buffered"
schematic = "tests/cases/gate_input_buffered.cdl"

[[column]]
gate      = 1
n         = "XNI"
n_left    = "VGND"
p         = "XPI"
p_left    = "VPWR"

[[column]]
gate      = 3
n         = "XNP"
n_left    = "Q"
p         = "XPK"
p_left    = "VPWR"
