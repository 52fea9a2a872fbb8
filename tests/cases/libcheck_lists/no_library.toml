# ----------------------------------------------------------------------------
# no_library.toml  cells outside a library table
# ----------------------------------------------------------------------------
cells = ["case_inv"]
