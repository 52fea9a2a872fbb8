# ----------------------------------------------------------------------------
# cell.toml  flop case with no data input
# ----------------------------------------------------------------------------
inputs = ["CLK"]
clock  = "CLK"

[state]
next_state = "1"

[outputs]
Q = "IQ"
