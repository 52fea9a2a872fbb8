seam_mux2_1 sizing bench
*======== sizing.sp  seam_mux2_1 delays into fanouts of one and four ========

*-------- corner ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp   -40
.param  vdd    = 0.45
.param  slew   = 400n
.param  settle = 60u

*-------- circuit --------------------------------------------------------------
.include seam_mux2_1.cdl

* Load inverter with the devices of seam_inv_1.cdl. run_sizing.py takes one
* include per bench, so the load is written out here.
.subckt load_inverter A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8     w=0.52 l=0.15
.ends load_inverter

Vsupply  vdd     0  {vdd}
Vinput   input   0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)

* A0 switching with S low, fanout of one
Xdut_a0               input  0      0      0  0  vdd  vdd  x_a0            seam_mux2_1
Xload_a0              x_a0            0  0  vdd  vdd  out_a0              load_inverter

* A1 switching with S high, fanout of one
Xdut_a1               0      input  vdd    0  0  vdd  vdd  x_a1            seam_mux2_1
Xload_a1              x_a1            0  0  vdd  vdd  out_a1              load_inverter

* S switching with A0 high and A1 low, fanout of one
Xdut_s_a0             vdd    0      input  0  0  vdd  vdd  x_s_a0          seam_mux2_1
Xload_s_a0            x_s_a0          0  0  vdd  vdd  out_s_a0            load_inverter

* S switching with A0 low and A1 high, fanout of one
Xdut_s_a1             0      vdd    input  0  0  vdd  vdd  x_s_a1          seam_mux2_1
Xload_s_a1            x_s_a1          0  0  vdd  vdd  out_s_a1            load_inverter

* Fanout of four, for the drive at heavier load. run_sizing.py reads only
* the fanout-of-one measures.
* A0 switching with S low, fanout of four
Xdut_a0_fanout4       input  0      0      0  0  vdd  vdd  x_a0_fanout4    seam_mux2_1
Xload_a0_fanout4_0    x_a0_fanout4    0  0  vdd  vdd  out_a0_fanout4_0    load_inverter
Xload_a0_fanout4_1    x_a0_fanout4    0  0  vdd  vdd  out_a0_fanout4_1    load_inverter
Xload_a0_fanout4_2    x_a0_fanout4    0  0  vdd  vdd  out_a0_fanout4_2    load_inverter
Xload_a0_fanout4_3    x_a0_fanout4    0  0  vdd  vdd  out_a0_fanout4_3    load_inverter

* A1 switching with S high, fanout of four
Xdut_a1_fanout4       0      input  vdd    0  0  vdd  vdd  x_a1_fanout4    seam_mux2_1
Xload_a1_fanout4_0    x_a1_fanout4    0  0  vdd  vdd  out_a1_fanout4_0    load_inverter
Xload_a1_fanout4_1    x_a1_fanout4    0  0  vdd  vdd  out_a1_fanout4_1    load_inverter
Xload_a1_fanout4_2    x_a1_fanout4    0  0  vdd  vdd  out_a1_fanout4_2    load_inverter
Xload_a1_fanout4_3    x_a1_fanout4    0  0  vdd  vdd  out_a1_fanout4_3    load_inverter

* S switching with A0 high and A1 low, fanout of four
Xdut_s_a0_fanout4     vdd    0      input  0  0  vdd  vdd  x_s_a0_fanout4  seam_mux2_1
Xload_s_a0_fanout4_0  x_s_a0_fanout4  0  0  vdd  vdd  out_s_a0_fanout4_0  load_inverter
Xload_s_a0_fanout4_1  x_s_a0_fanout4  0  0  vdd  vdd  out_s_a0_fanout4_1  load_inverter
Xload_s_a0_fanout4_2  x_s_a0_fanout4  0  0  vdd  vdd  out_s_a0_fanout4_2  load_inverter
Xload_s_a0_fanout4_3  x_s_a0_fanout4  0  0  vdd  vdd  out_s_a0_fanout4_3  load_inverter

* S switching with A0 low and A1 high, fanout of four
Xdut_s_a1_fanout4     0      vdd    input  0  0  vdd  vdd  x_s_a1_fanout4  seam_mux2_1
Xload_s_a1_fanout4_0  x_s_a1_fanout4  0  0  vdd  vdd  out_s_a1_fanout4_0  load_inverter
Xload_s_a1_fanout4_1  x_s_a1_fanout4  0  0  vdd  vdd  out_s_a1_fanout4_1  load_inverter
Xload_s_a1_fanout4_2  x_s_a1_fanout4  0  0  vdd  vdd  out_s_a1_fanout4_2  load_inverter
Xload_s_a1_fanout4_3  x_s_a1_fanout4  0  0  vdd  vdd  out_s_a1_fanout4_3  load_inverter

.tran  {slew/20}  {3*settle}

*-------- measures -------------------------------------------------------------
* X follows the switching input, except when S switches with A0 high.
.meas tran delay_rise_a0           trig v(input) val={vdd/2} rise=1  targ v(x_a0)             val={vdd/2} rise=1
.meas tran delay_fall_a0           trig v(input) val={vdd/2} fall=1  targ v(x_a0)             val={vdd/2} fall=1
.meas tran delay_rise_a1           trig v(input) val={vdd/2} rise=1  targ v(x_a1)             val={vdd/2} rise=1
.meas tran delay_fall_a1           trig v(input) val={vdd/2} fall=1  targ v(x_a1)             val={vdd/2} fall=1
.meas tran delay_rise_s_a0         trig v(input) val={vdd/2} fall=1  targ v(x_s_a0)           val={vdd/2} rise=1
.meas tran delay_fall_s_a0         trig v(input) val={vdd/2} rise=1  targ v(x_s_a0)           val={vdd/2} fall=1
.meas tran delay_rise_s_a1         trig v(input) val={vdd/2} rise=1  targ v(x_s_a1)           val={vdd/2} rise=1
.meas tran delay_fall_s_a1         trig v(input) val={vdd/2} fall=1  targ v(x_s_a1)           val={vdd/2} fall=1

.meas tran delay_rise_a0_fanout4   trig v(input) val={vdd/2} rise=1  targ v(x_a0_fanout4)     val={vdd/2} rise=1
.meas tran delay_fall_a0_fanout4   trig v(input) val={vdd/2} fall=1  targ v(x_a0_fanout4)     val={vdd/2} fall=1
.meas tran delay_rise_a1_fanout4   trig v(input) val={vdd/2} rise=1  targ v(x_a1_fanout4)     val={vdd/2} rise=1
.meas tran delay_fall_a1_fanout4   trig v(input) val={vdd/2} fall=1  targ v(x_a1_fanout4)     val={vdd/2} fall=1
.meas tran delay_rise_s_a0_fanout4 trig v(input) val={vdd/2} fall=1  targ v(x_s_a0_fanout4)   val={vdd/2} rise=1
.meas tran delay_fall_s_a0_fanout4 trig v(input) val={vdd/2} rise=1  targ v(x_s_a0_fanout4)   val={vdd/2} fall=1
.meas tran delay_rise_s_a1_fanout4 trig v(input) val={vdd/2} rise=1  targ v(x_s_a1_fanout4)   val={vdd/2} rise=1
.meas tran delay_fall_s_a1_fanout4 trig v(input) val={vdd/2} fall=1  targ v(x_s_a1_fanout4)   val={vdd/2} fall=1

.control
set num_threads = 1
.endc

.end
