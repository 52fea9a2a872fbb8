# ----------------------------------------------------------------------------
# limits_text_temperature.toml  slow corner temperature as a word
# ----------------------------------------------------------------------------
kind = "cells"
kit = "sky130"

[[corner]]
name = "ss_n40C_0v45"
process = "ss"
vdd = 0.45
temp = "cold"
