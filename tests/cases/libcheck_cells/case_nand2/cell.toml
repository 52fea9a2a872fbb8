# ----------------------------------------------------------------------------
# cell.toml  two-input NAND
# ----------------------------------------------------------------------------
inputs = ["A", "B"]

[outputs]
Y = "!(A & B)"
