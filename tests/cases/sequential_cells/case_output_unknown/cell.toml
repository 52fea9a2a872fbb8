# ----------------------------------------------------------------------------
# cell.toml  flop case whose output reads a data pin
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[state]
next_state = "D"

[outputs]
Q = "D"
