# ----------------------------------------------------------------------------
# cell.toml  flop case with an unknown key in [state]
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[state]
next_state = "D"
clocked_on = "CLK"

[outputs]
Q = "IQ"
