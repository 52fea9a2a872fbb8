# ----------------------------------------------------------------------------
# cells_string.toml  cells as one string
# ----------------------------------------------------------------------------
[library]
cells = "case_inv"
