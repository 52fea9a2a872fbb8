# ----------------------------------------------------------------------------
# setRC.tcl  wire parasitics for estimates before extraction
# ----------------------------------------------------------------------------
# The resistance and capacitance of each layer come from the kit's technology
# LEF, which set_wire_rc reads when given a layer. The seam Liberty counts in
# fF and kohm, so no figure is typed here in another library's units.
set_wire_rc -signal -layer met2
set_wire_rc -clock  -layer met3
