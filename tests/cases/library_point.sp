* library devices at one drawn size, by drain terminal current
*======== library_point.sp  second simulation of one study point ========
.lib {models} {section}
.temp {temperature}
.option gmin = 1e-15

* on: VGS = VDS = VDD, measured at the drain sources
vnfet_drain   nfet_d  0  {vdd}
xnfet_on      nfet_d  nfet_d  0  0  sky130_fd_pr__nfet_01v8_lvt  w={nfet_width}  l={nfet_length}
vpfet_source  pfet_s  0  {vdd}
vpfet_drain   pfet_d  0  0
xpfet_on      pfet_d  0  pfet_s  pfet_s  sky130_fd_pr__pfet_01v8  w={pfet_width}  l={pfet_length}

* off: VGS = 0, VDS = VDD, read from the model
vnfet_off     nfet_off_d  0  {vdd}
xnfet_off     nfet_off_d  0  0  0  sky130_fd_pr__nfet_01v8_lvt  w={nfet_width}  l={nfet_length}
xpfet_off     0  pfet_s  pfet_s  pfet_s  sky130_fd_pr__pfet_01v8  w={pfet_width}  l={pfet_length}

.control
set num_threads = 1
set numdgt = 10
op
let nfet_on  = -i(vnfet_drain)
let pfet_on  = i(vpfet_drain)
let nfet_off = @m.xnfet_off.msky130_fd_pr__nfet_01v8_lvt[id]
let pfet_off = @m.xpfet_off.msky130_fd_pr__pfet_01v8[id]
print nfet_on pfet_on nfet_off pfet_off
.endc
.end
