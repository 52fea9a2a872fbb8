# ----------------------------------------------------------------------------
# template_lengths.toml  extra lengths drawn by the template test
# ----------------------------------------------------------------------------
lengths_um = [0.25, 0.5]
