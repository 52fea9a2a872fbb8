# ----------------------------------------------------------------------------
# not_identifier.toml  cell name with a dash
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", "case-nand2"]
