# ----------------------------------------------------------------------------
# limits_garbled.toml  a corner table cut off mid-line
# ----------------------------------------------------------------------------
kind = "cells"

[[corner]]
name = "ss_n40C_0v45
process = "ss"
