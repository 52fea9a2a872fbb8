*======== seam_nand2_1.cdl  two-input NAND schematic, drive strength 1 ========

.subckt seam_nand2_1 A B VGND VNB VPB VPWR Y
XN0 Y     A stack VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.17
XN1 stack B VGND  VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.17
XP0 Y     A VPWR  VPB sky130_fd_pr__pfet_01v8     w=0.46 l=0.15
XP1 Y     B VPWR  VPB sky130_fd_pr__pfet_01v8     w=0.46 l=0.15
.ends seam_nand2_1
