# ----------------------------------------------------------------------------
# cell.toml  two pins that differ only in case
# ----------------------------------------------------------------------------
inputs = ["A", "a"]

[outputs]
Y = "!(A & a)"
