# ----------------------------------------------------------------------------
# keyword.toml  cell named by a Verilog keyword
# ----------------------------------------------------------------------------
[library]
cells = ["module"]
