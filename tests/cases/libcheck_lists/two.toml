# ----------------------------------------------------------------------------
# two.toml  the first two seam cells
# ----------------------------------------------------------------------------
[library]
cells = ["seam_inv_1", "seam_nand2_1"]
