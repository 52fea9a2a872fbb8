# ----------------------------------------------------------------------------
# cell.toml  scan flop case without the functional next state
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE)"

[scan]
in     = "SCD"
enable = "SCE"

[outputs]
Q = "IQ"
