# ----------------------------------------------------------------------------
# cells_absent.toml  library table without cells
# ----------------------------------------------------------------------------
[library]
tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"
