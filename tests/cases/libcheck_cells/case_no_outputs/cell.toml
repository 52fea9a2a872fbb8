# ----------------------------------------------------------------------------
# cell.toml  inputs without an outputs table
# ----------------------------------------------------------------------------
inputs = ["A", "B"]
