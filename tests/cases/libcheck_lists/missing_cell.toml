# ----------------------------------------------------------------------------
# missing_cell.toml  a cell without a function file
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", "case_absent"]
