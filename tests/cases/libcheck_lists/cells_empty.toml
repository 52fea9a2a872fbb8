# ----------------------------------------------------------------------------
# cells_empty.toml  empty cell list
# ----------------------------------------------------------------------------
[library]
cells = []
