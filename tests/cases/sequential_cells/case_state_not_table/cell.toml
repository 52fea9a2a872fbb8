# ----------------------------------------------------------------------------
# cell.toml  flop case whose state is a string
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"
state  = "D"

[outputs]
Q = "IQ"
