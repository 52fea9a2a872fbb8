*======== sdff_other_cell.cdl  netlist without seam_sdff_1 ========
* An inverter under another name, so that a capture deck on this netlist
* instantiates a subcircuit that no file defines.

.subckt other_cell A VGND VNB VPB VPWR Y
XN0  Y  A  VGND  VNB  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.17
XP0  Y  A  VPWR  VPB  sky130_fd_pr__pfet_01v8      w=0.52  l=0.15
.ends other_cell
