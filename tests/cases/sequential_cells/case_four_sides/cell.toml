# ----------------------------------------------------------------------------
# cell.toml  scan flop case whose scan input has four side states
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "A", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(SCD & SCE) | (!SCE & (D | A))"

[outputs]
Q = "IQ"
