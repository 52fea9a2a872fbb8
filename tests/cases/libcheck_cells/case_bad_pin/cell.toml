# ----------------------------------------------------------------------------
# cell.toml  pin name with a dash
# ----------------------------------------------------------------------------
inputs = ["A", "B-1"]

[outputs]
Y = "!(A & B)"
