# ----------------------------------------------------------------------------
# duplicate.toml  one cell named twice
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", "case_nand2", "case_inv"]
