# ----------------------------------------------------------------------------
# cell.toml  flop case whose output is the inverted state
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[state]
next_state = "D"

[outputs]
QN = "IQN"
