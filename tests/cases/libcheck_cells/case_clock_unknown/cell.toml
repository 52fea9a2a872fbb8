# ----------------------------------------------------------------------------
# cell.toml  clock that is not an input
# ----------------------------------------------------------------------------
inputs = ["CLK", "D"]
clock  = "CK"

[outputs]
Q = "IQ"
