# ----------------------------------------------------------------------------
# devices_text_width.toml  a sizes file with a width given as text
# ----------------------------------------------------------------------------
[nfet_01v8_lvt]
l_um    = 0.17
w_um    = "0.42"
fingers = 1

[pfet_01v8]
l_um    = 0.15
w_um    = 0.52
fingers = 1
