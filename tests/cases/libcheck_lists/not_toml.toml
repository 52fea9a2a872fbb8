# ----------------------------------------------------------------------------
# not_toml.toml  unclosed cell list
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", "case_nand2"
