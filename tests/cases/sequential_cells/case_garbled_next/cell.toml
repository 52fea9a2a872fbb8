# ----------------------------------------------------------------------------
# cell.toml  flop case with an unclosed next_state
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE"

[outputs]
Q = "IQ"
