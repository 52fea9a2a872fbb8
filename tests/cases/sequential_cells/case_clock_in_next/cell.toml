# ----------------------------------------------------------------------------
# cell.toml  flop case whose next_state reads the clock
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[state]
next_state = "D & CLK"

[outputs]
Q = "IQ"
