# ----------------------------------------------------------------------------
# devices_two_fingers.toml  a sizes file with a pfet of two fingers
# ----------------------------------------------------------------------------
[nfet_01v8_lvt]
l_um    = 0.17
w_um    = 0.42
fingers = 1

[pfet_01v8]
l_um    = 0.15
w_um    = 0.52
fingers = 2
