* test cell with wiring capacitors
.subckt cell A VGND VPWR Y
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.425 l=0.18
Cw0 A VGND 1e-16
Cw1 A Y 2e-17
Cw2 VPWR Y 3f-17x
.ends cell
