# ----------------------------------------------------------------------------
# cell.toml  scan flop case whose scan table names the pins the other way
# ----------------------------------------------------------------------------
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE)"

[scan]
in         = "D"
enable     = "SCE"
next_state = "SCD"

[outputs]
Q = "IQ"
