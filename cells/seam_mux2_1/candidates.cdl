*======== candidates.cdl  seam_mux2_1 candidates not drawn ========

* Transmission gates with input inverters, at the widths of their best
* slowest arc at ss_n40C_0v45.
.subckt seam_mux2_1_tg A0 A1 S VGND VNB VPB VPWR X
XN0 select_bar S          VGND   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN1 a0_bar     A0         VGND   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN2 a1_bar     A1         VGND   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN3 node       select_bar a0_bar VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN4 node       S          a1_bar VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN5 X          node       VGND   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.17
XP0 select_bar S          VPWR   VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP1 a0_bar     A0         VPWR   VPB sky130_fd_pr__pfet_01v8     w=0.7  l=0.15
XP2 a1_bar     A1         VPWR   VPB sky130_fd_pr__pfet_01v8     w=0.7  l=0.15
XP3 node       S          a0_bar VPB sky130_fd_pr__pfet_01v8     w=0.5  l=0.15
XP4 node       select_bar a1_bar VPB sky130_fd_pr__pfet_01v8     w=0.5  l=0.15
XP5 X          node       VPWR   VPB sky130_fd_pr__pfet_01v8     w=0.5  l=0.15
.ends seam_mux2_1_tg

* AOI22 with an inverter on S and an output inverter, at the widths of its
* best slowest arc at ss_n40C_0v45.
.subckt seam_mux2_1_aoi A0 A1 S VGND VNB VPB VPWR X
XN0 select_bar S          VGND    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN1 node       A0         stack0  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN2 stack0     select_bar VGND    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN3 node       A1         stack1  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN4 stack1     S          VGND    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XN5 X          node       VGND    VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XP0 select_bar S          VPWR    VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP1 pull_up    A0         VPWR    VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP2 pull_up    select_bar VPWR    VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP3 node       A1         pull_up VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP4 node       S          pull_up VPB sky130_fd_pr__pfet_01v8     w=0.6  l=0.15
XP5 X          node       VPWR    VPB sky130_fd_pr__pfet_01v8     w=0.5  l=0.15
.ends seam_mux2_1_aoi
