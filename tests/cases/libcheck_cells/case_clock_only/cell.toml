# ----------------------------------------------------------------------------
# cell.toml  clock as the only input
# ----------------------------------------------------------------------------
inputs = ["CLK"]
clock  = "CLK"

[outputs]
Q = "IQ"
