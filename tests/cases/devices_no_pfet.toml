# ----------------------------------------------------------------------------
# devices_no_pfet.toml  a lengths file without the pfet
# ----------------------------------------------------------------------------
[nfet_01v8_lvt]
l_um = 0.15
