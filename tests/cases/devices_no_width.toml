# ----------------------------------------------------------------------------
# devices_no_width.toml  a sizes file whose pfet has no width
# ----------------------------------------------------------------------------
[nfet_01v8_lvt]
l_um    = 0.17
w_um    = 0.42
fingers = 1

[pfet_01v8]
l_um    = 0.15
fingers = 1
