# ----------------------------------------------------------------------------
# block_name.toml  cell named as the block
# ----------------------------------------------------------------------------
[library]
cells = ["libcheck"]
