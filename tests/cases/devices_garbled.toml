# ----------------------------------------------------------------------------
# devices_garbled.toml  a lengths file cut off mid-line
# ----------------------------------------------------------------------------
[nfet_01v8_lvt]
l_um = 0.
