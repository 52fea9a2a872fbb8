# ----------------------------------------------------------------------------
# cell.toml  flop case whose clock is not an input
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CK"

[state]
next_state = "D"

[outputs]
Q = "IQ"
