* ----------------------------------------------------------------------------
* characterise_netlist_nand2.spice  two-input nand in extracted port order
* ----------------------------------------------------------------------------
.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
X2 stack B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.17
X3 Y A stack VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.17
.ends case_nand2
