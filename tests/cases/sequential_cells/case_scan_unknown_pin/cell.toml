# ----------------------------------------------------------------------------
# cell.toml  scan flop case whose scan enable is not a pin
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE)"

[scan]
in         = "SCD"
enable     = "SE"
next_state = "D"

[outputs]
Q = "IQ"
