* inverter drive currents at half swing
*======== inverter_drive.sp  cross-check of the sizing ratio ========
.lib {models} {section}
.temp {temperature}
.param vdd = {vdd}

* pull-down at VGS = VDD, VDS = VDD / 2
vdrain_n  drain_n  0  {{vdd/2}}
vgate_n   gate_n   0  {{vdd}}
xn        drain_n  gate_n  0  0  sky130_fd_pr__nfet_01v8_lvt  w={nfet_w}  l={nfet_l}

* pull-up at VSG = VDD, VSD = VDD / 2
vdrain_p  drain_p  0  {{vdd/2}}
vsource_p source_p 0  {{vdd}}
xp        drain_p  0  source_p  source_p  sky130_fd_pr__pfet_01v8  w={pfet_w}  l={pfet_l}

.control
set num_threads = 1
op
print -i(vdrain_n) i(vdrain_p)
.endc
.end
