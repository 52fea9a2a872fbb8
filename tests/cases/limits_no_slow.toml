# ----------------------------------------------------------------------------
# limits_no_slow.toml  no corner of process ss
# ----------------------------------------------------------------------------
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.50
temp = 27
