# ----------------------------------------------------------------------------
# cell.toml  scan flop of the schematic, for the characteriser's tests
# ----------------------------------------------------------------------------
kit_cell = "sky130_fd_sc_hd__sdfxtp_1"
inputs   = ["CLK", "D", "SCD", "SCE"]
clock    = "CLK"

[state]
next_state = "(D & !SCE) | (SCD & SCE)"

[outputs]
Q = "IQ"

[scan]
in         = "SCD"
enable     = "SCE"
next_state = "D"
