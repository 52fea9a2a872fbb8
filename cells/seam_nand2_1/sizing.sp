seam_nand2_1 sizing bench
*======== sizing.sp  seam_nand2_1 delays into a fanout of one ========

*-------- corner ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp   -40
.param  vdd    = 0.45
.param  slew   = 400n
.param  settle = 60u

*-------- circuit --------------------------------------------------------------
.include seam_nand2_1.cdl

Vsupply  vdd     0  {vdd}
Vinput   input   0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)

* A switching with B high
Xdut_a   input   vdd    0  0  vdd  vdd  y_a    seam_nand2_1
Xload_a  y_a     vdd    0  0  vdd  vdd  out_a  seam_nand2_1

* B switching with A high
Xdut_b   vdd     input  0  0  vdd  vdd  y_b    seam_nand2_1
Xload_b  y_b     vdd    0  0  vdd  vdd  out_b  seam_nand2_1

.tran  {slew/20}  {3*settle}

*-------- measures -------------------------------------------------------------
.meas tran delay_fall_a  trig v(input) val={vdd/2} rise=1  targ v(y_a) val={vdd/2} fall=1
.meas tran delay_rise_a  trig v(input) val={vdd/2} fall=1  targ v(y_a) val={vdd/2} rise=1
.meas tran delay_fall_b  trig v(input) val={vdd/2} rise=1  targ v(y_b) val={vdd/2} fall=1
.meas tran delay_rise_b  trig v(input) val={vdd/2} fall=1  targ v(y_b) val={vdd/2} rise=1

.control
set num_threads = 1
.endc

.end
