# ----------------------------------------------------------------------------
# cell.toml  flop case with a clock and no [state]
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[outputs]
Q = "IQ"
