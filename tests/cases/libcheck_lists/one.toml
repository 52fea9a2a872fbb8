# ----------------------------------------------------------------------------
# one.toml  a list of one cell
# ----------------------------------------------------------------------------
[library]
cells = ["case_nand2"]
