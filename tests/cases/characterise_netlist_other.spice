* ----------------------------------------------------------------------------
* characterise_netlist_other.spice  holds another cell's subcircuit only
* ----------------------------------------------------------------------------
.subckt case_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
.ends case_inv
