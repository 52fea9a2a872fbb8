# ----------------------------------------------------------------------------
# flop.toml  an inverter and a clocked cell
# ----------------------------------------------------------------------------
[library]
cells = ["case_inv", "case_dff"]
