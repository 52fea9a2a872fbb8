# ----------------------------------------------------------------------------
# cell.toml  scan flop case whose scan in is its own enable
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE)"

[scan]
in         = "SCE"
enable     = "SCE"
next_state = "D"

[outputs]
Q = "IQ"
