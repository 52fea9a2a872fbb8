# ----------------------------------------------------------------------------
# limits_slow_hot.toml  slow corner at the wrong temperature end
# ----------------------------------------------------------------------------
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.50
temp = 27

[[corner]]
name = "ss_125C_0v45"
process = "ss"
vdd = 0.45
temp = 125
