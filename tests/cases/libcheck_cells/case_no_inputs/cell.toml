# ----------------------------------------------------------------------------
# cell.toml  outputs without inputs
# ----------------------------------------------------------------------------
inputs = []

[outputs]
HI = "1"
