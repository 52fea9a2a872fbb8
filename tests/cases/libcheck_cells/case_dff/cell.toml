# ----------------------------------------------------------------------------
# cell.toml  made-up flop with its clock listed first
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CLK"

[outputs]
Q   = "IQ"
Q_N = "IQN"
