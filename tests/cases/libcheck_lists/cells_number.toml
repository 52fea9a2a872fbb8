# ----------------------------------------------------------------------------
# cells_number.toml  number in the cell list
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", 2]
