seam_inv_1 sizing bench
*======== sizing.sp  seam_inv_1 delays into a fanout of one ========

*-------- corner ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp   -40
.param  vdd    = 0.45
.param  slew   = 400n
.param  settle = 60u

*-------- circuit --------------------------------------------------------------
.include seam_inv_1.cdl

Vsupply  vdd  0  {vdd}
Vinput   a    0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)

Xdut     a    0  0  vdd  vdd  y    seam_inv_1
Xload    y    0  0  vdd  vdd  out  seam_inv_1

.tran  {slew/20}  {3*settle}

*-------- measures -------------------------------------------------------------
.meas tran delay_fall  trig v(a) val={vdd/2} rise=1  targ v(y) val={vdd/2} fall=1
.meas tran delay_rise  trig v(a) val={vdd/2} fall=1  targ v(y) val={vdd/2} rise=1

.control
set num_threads = 1
.endc

.end
