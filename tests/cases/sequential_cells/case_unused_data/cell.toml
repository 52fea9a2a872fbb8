# ----------------------------------------------------------------------------
# cell.toml  flop case with a data input next_state ignores
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD"]
clock  = "CLK"

[state]
next_state = "D | (SCD & !SCD)"

[outputs]
Q = "IQ"
