# ----------------------------------------------------------------------------
# cell.toml  one-input inverter
# ----------------------------------------------------------------------------
inputs = ["A"]

[outputs]
Y = "!A"
