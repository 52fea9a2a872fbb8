# ----------------------------------------------------------------------------
# cell.toml  unclosed input list
# ----------------------------------------------------------------------------
inputs = ["A", "B"

[outputs]
Y = "!(A & B)"
