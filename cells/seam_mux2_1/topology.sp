seam_mux2_1 topology bench
*======== topology.sp  three seam_mux2_1 candidates into a fanout of one ========

*-------- corner ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp   -40
.param  vdd    = 0.45
.param  slew   = 400n
.param  settle = 60u

*-------- circuit --------------------------------------------------------------
.include seam_mux2_1.cdl
.include candidates.cdl
.include ../seam_inv_1/seam_inv_1.cdl

Vsupply  vdd  0  {vdd}

* Each copy has its own supply and input source, so that their charges
* give the energy of the copy and the capacitance of its switching pin.
* transmission gates, A0 switching with S low
Vsupply_tg_a0         supply_tg_a0          0  {vdd}
Vinput_tg_a0          input_tg_a0           0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_tg_a0            input_tg_a0 0 0 0 0 supply_tg_a0 supply_tg_a0 x_tg_a0 seam_mux2_1_tg
Xload_tg_a0           x_tg_a0 0 0 vdd vdd out_tg_a0 seam_inv_1

* transmission gates, A1 switching with S high
Vsupply_tg_a1         supply_tg_a1          0  {vdd}
Vinput_tg_a1          input_tg_a1           0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_tg_a1            0 input_tg_a1 supply_tg_a1 0 0 supply_tg_a1 supply_tg_a1 x_tg_a1 seam_mux2_1_tg
Xload_tg_a1           x_tg_a1 0 0 vdd vdd out_tg_a1 seam_inv_1

* transmission gates, S switching with A0 high and A1 low
Vsupply_tg_s_a0       supply_tg_s_a0        0  {vdd}
Vinput_tg_s_a0        input_tg_s_a0         0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_tg_s_a0          supply_tg_s_a0 0 input_tg_s_a0 0 0 supply_tg_s_a0 supply_tg_s_a0 x_tg_s_a0 seam_mux2_1_tg
Xload_tg_s_a0         x_tg_s_a0 0 0 vdd vdd out_tg_s_a0 seam_inv_1

* transmission gates, S switching with A0 low and A1 high
Vsupply_tg_s_a1       supply_tg_s_a1        0  {vdd}
Vinput_tg_s_a1        input_tg_s_a1         0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_tg_s_a1          0 supply_tg_s_a1 input_tg_s_a1 0 0 supply_tg_s_a1 supply_tg_s_a1 x_tg_s_a1 seam_mux2_1_tg
Xload_tg_s_a1         x_tg_s_a1 0 0 vdd vdd out_tg_s_a1 seam_inv_1

* AOI22, A0 switching with S low
Vsupply_aoi_a0        supply_aoi_a0         0  {vdd}
Vinput_aoi_a0         input_aoi_a0          0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_aoi_a0           input_aoi_a0 0 0 0 0 supply_aoi_a0 supply_aoi_a0 x_aoi_a0 seam_mux2_1_aoi
Xload_aoi_a0          x_aoi_a0 0 0 vdd vdd out_aoi_a0 seam_inv_1

* AOI22, A1 switching with S high
Vsupply_aoi_a1        supply_aoi_a1         0  {vdd}
Vinput_aoi_a1         input_aoi_a1          0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_aoi_a1           0 input_aoi_a1 supply_aoi_a1 0 0 supply_aoi_a1 supply_aoi_a1 x_aoi_a1 seam_mux2_1_aoi
Xload_aoi_a1          x_aoi_a1 0 0 vdd vdd out_aoi_a1 seam_inv_1

* AOI22, S switching with A0 high and A1 low
Vsupply_aoi_s_a0      supply_aoi_s_a0       0  {vdd}
Vinput_aoi_s_a0       input_aoi_s_a0        0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_aoi_s_a0         supply_aoi_s_a0 0 input_aoi_s_a0 0 0 supply_aoi_s_a0 supply_aoi_s_a0 x_aoi_s_a0 seam_mux2_1_aoi
Xload_aoi_s_a0        x_aoi_s_a0 0 0 vdd vdd out_aoi_s_a0 seam_inv_1

* AOI22, S switching with A0 low and A1 high
Vsupply_aoi_s_a1      supply_aoi_s_a1       0  {vdd}
Vinput_aoi_s_a1       input_aoi_s_a1        0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_aoi_s_a1         0 supply_aoi_s_a1 input_aoi_s_a1 0 0 supply_aoi_s_a1 supply_aoi_s_a1 x_aoi_s_a1 seam_mux2_1_aoi
Xload_aoi_s_a1        x_aoi_s_a1 0 0 vdd vdd out_aoi_s_a1 seam_inv_1

* clocked inverters, A0 switching with S low
Vsupply_clocked_a0    supply_clocked_a0     0  {vdd}
Vinput_clocked_a0     input_clocked_a0      0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_clocked_a0       input_clocked_a0 0 0 0 0 supply_clocked_a0 supply_clocked_a0 x_clocked_a0 seam_mux2_1
Xload_clocked_a0      x_clocked_a0 0 0 vdd vdd out_clocked_a0 seam_inv_1

* clocked inverters, A1 switching with S high
Vsupply_clocked_a1    supply_clocked_a1     0  {vdd}
Vinput_clocked_a1     input_clocked_a1      0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_clocked_a1       0 input_clocked_a1 supply_clocked_a1 0 0 supply_clocked_a1 supply_clocked_a1 x_clocked_a1 seam_mux2_1
Xload_clocked_a1      x_clocked_a1 0 0 vdd vdd out_clocked_a1 seam_inv_1

* clocked inverters, S switching with A0 high and A1 low
Vsupply_clocked_s_a0  supply_clocked_s_a0   0  {vdd}
Vinput_clocked_s_a0   input_clocked_s_a0    0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_clocked_s_a0     supply_clocked_s_a0 0 input_clocked_s_a0 0 0 supply_clocked_s_a0 supply_clocked_s_a0 x_clocked_s_a0 seam_mux2_1
Xload_clocked_s_a0    x_clocked_s_a0 0 0 vdd vdd out_clocked_s_a0 seam_inv_1

* clocked inverters, S switching with A0 low and A1 high
Vsupply_clocked_s_a1  supply_clocked_s_a1   0  {vdd}
Vinput_clocked_s_a1   input_clocked_s_a1    0  pwl(0 0  {settle} 0  {settle+slew} {vdd}  {2*settle} {vdd}  {2*settle+slew} 0)
Xdut_clocked_s_a1     0 supply_clocked_s_a1 input_clocked_s_a1 0 0 supply_clocked_s_a1 supply_clocked_s_a1 x_clocked_s_a1 seam_mux2_1
Xload_clocked_s_a1    x_clocked_s_a1 0 0 vdd vdd out_clocked_s_a1 seam_inv_1

.tran  {slew/20}  {3*settle}

*-------- measures -------------------------------------------------------------
* X follows the switching input, except when S switches with A0 high.
.meas tran delay_rise_tg_a0          trig v(input_tg_a0) val={vdd/2} rise=1  targ v(x_tg_a0) val={vdd/2} rise=1
.meas tran delay_fall_tg_a0          trig v(input_tg_a0) val={vdd/2} fall=1  targ v(x_tg_a0) val={vdd/2} fall=1
.meas tran charge_up_tg_a0           integ i(Vsupply_tg_a0) from={settle}   to={2*settle}
.meas tran charge_down_tg_a0         integ i(Vsupply_tg_a0) from={2*settle} to={3*settle}
.meas tran charge_input_tg_a0        integ i(Vinput_tg_a0)  from={settle}   to={2*settle}
.meas tran energy_up_tg_a0           param='-vdd*charge_up_tg_a0'
.meas tran energy_down_tg_a0         param='-vdd*charge_down_tg_a0'
.meas tran capacitance_tg_a0         param='-charge_input_tg_a0/vdd'

.meas tran delay_rise_tg_a1          trig v(input_tg_a1) val={vdd/2} rise=1  targ v(x_tg_a1) val={vdd/2} rise=1
.meas tran delay_fall_tg_a1          trig v(input_tg_a1) val={vdd/2} fall=1  targ v(x_tg_a1) val={vdd/2} fall=1
.meas tran charge_up_tg_a1           integ i(Vsupply_tg_a1) from={settle}   to={2*settle}
.meas tran charge_down_tg_a1         integ i(Vsupply_tg_a1) from={2*settle} to={3*settle}
.meas tran charge_input_tg_a1        integ i(Vinput_tg_a1)  from={settle}   to={2*settle}
.meas tran energy_up_tg_a1           param='-vdd*charge_up_tg_a1'
.meas tran energy_down_tg_a1         param='-vdd*charge_down_tg_a1'
.meas tran capacitance_tg_a1         param='-charge_input_tg_a1/vdd'

.meas tran delay_rise_tg_s_a0        trig v(input_tg_s_a0) val={vdd/2} fall=1  targ v(x_tg_s_a0) val={vdd/2} rise=1
.meas tran delay_fall_tg_s_a0        trig v(input_tg_s_a0) val={vdd/2} rise=1  targ v(x_tg_s_a0) val={vdd/2} fall=1
.meas tran charge_up_tg_s_a0         integ i(Vsupply_tg_s_a0) from={settle}   to={2*settle}
.meas tran charge_down_tg_s_a0       integ i(Vsupply_tg_s_a0) from={2*settle} to={3*settle}
.meas tran charge_input_tg_s_a0      integ i(Vinput_tg_s_a0)  from={settle}   to={2*settle}
.meas tran energy_up_tg_s_a0         param='-vdd*charge_up_tg_s_a0'
.meas tran energy_down_tg_s_a0       param='-vdd*charge_down_tg_s_a0'
.meas tran capacitance_tg_s_a0       param='-charge_input_tg_s_a0/vdd'

.meas tran delay_rise_tg_s_a1        trig v(input_tg_s_a1) val={vdd/2} rise=1  targ v(x_tg_s_a1) val={vdd/2} rise=1
.meas tran delay_fall_tg_s_a1        trig v(input_tg_s_a1) val={vdd/2} fall=1  targ v(x_tg_s_a1) val={vdd/2} fall=1
.meas tran charge_up_tg_s_a1         integ i(Vsupply_tg_s_a1) from={settle}   to={2*settle}
.meas tran charge_down_tg_s_a1       integ i(Vsupply_tg_s_a1) from={2*settle} to={3*settle}
.meas tran charge_input_tg_s_a1      integ i(Vinput_tg_s_a1)  from={settle}   to={2*settle}
.meas tran energy_up_tg_s_a1         param='-vdd*charge_up_tg_s_a1'
.meas tran energy_down_tg_s_a1       param='-vdd*charge_down_tg_s_a1'
.meas tran capacitance_tg_s_a1       param='-charge_input_tg_s_a1/vdd'

.meas tran delay_rise_aoi_a0         trig v(input_aoi_a0) val={vdd/2} rise=1  targ v(x_aoi_a0) val={vdd/2} rise=1
.meas tran delay_fall_aoi_a0         trig v(input_aoi_a0) val={vdd/2} fall=1  targ v(x_aoi_a0) val={vdd/2} fall=1
.meas tran charge_up_aoi_a0          integ i(Vsupply_aoi_a0) from={settle}   to={2*settle}
.meas tran charge_down_aoi_a0        integ i(Vsupply_aoi_a0) from={2*settle} to={3*settle}
.meas tran charge_input_aoi_a0       integ i(Vinput_aoi_a0)  from={settle}   to={2*settle}
.meas tran energy_up_aoi_a0          param='-vdd*charge_up_aoi_a0'
.meas tran energy_down_aoi_a0        param='-vdd*charge_down_aoi_a0'
.meas tran capacitance_aoi_a0        param='-charge_input_aoi_a0/vdd'

.meas tran delay_rise_aoi_a1         trig v(input_aoi_a1) val={vdd/2} rise=1  targ v(x_aoi_a1) val={vdd/2} rise=1
.meas tran delay_fall_aoi_a1         trig v(input_aoi_a1) val={vdd/2} fall=1  targ v(x_aoi_a1) val={vdd/2} fall=1
.meas tran charge_up_aoi_a1          integ i(Vsupply_aoi_a1) from={settle}   to={2*settle}
.meas tran charge_down_aoi_a1        integ i(Vsupply_aoi_a1) from={2*settle} to={3*settle}
.meas tran charge_input_aoi_a1       integ i(Vinput_aoi_a1)  from={settle}   to={2*settle}
.meas tran energy_up_aoi_a1          param='-vdd*charge_up_aoi_a1'
.meas tran energy_down_aoi_a1        param='-vdd*charge_down_aoi_a1'
.meas tran capacitance_aoi_a1        param='-charge_input_aoi_a1/vdd'

.meas tran delay_rise_aoi_s_a0       trig v(input_aoi_s_a0) val={vdd/2} fall=1  targ v(x_aoi_s_a0) val={vdd/2} rise=1
.meas tran delay_fall_aoi_s_a0       trig v(input_aoi_s_a0) val={vdd/2} rise=1  targ v(x_aoi_s_a0) val={vdd/2} fall=1
.meas tran charge_up_aoi_s_a0        integ i(Vsupply_aoi_s_a0) from={settle}   to={2*settle}
.meas tran charge_down_aoi_s_a0      integ i(Vsupply_aoi_s_a0) from={2*settle} to={3*settle}
.meas tran charge_input_aoi_s_a0     integ i(Vinput_aoi_s_a0)  from={settle}   to={2*settle}
.meas tran energy_up_aoi_s_a0        param='-vdd*charge_up_aoi_s_a0'
.meas tran energy_down_aoi_s_a0      param='-vdd*charge_down_aoi_s_a0'
.meas tran capacitance_aoi_s_a0      param='-charge_input_aoi_s_a0/vdd'

.meas tran delay_rise_aoi_s_a1       trig v(input_aoi_s_a1) val={vdd/2} rise=1  targ v(x_aoi_s_a1) val={vdd/2} rise=1
.meas tran delay_fall_aoi_s_a1       trig v(input_aoi_s_a1) val={vdd/2} fall=1  targ v(x_aoi_s_a1) val={vdd/2} fall=1
.meas tran charge_up_aoi_s_a1        integ i(Vsupply_aoi_s_a1) from={settle}   to={2*settle}
.meas tran charge_down_aoi_s_a1      integ i(Vsupply_aoi_s_a1) from={2*settle} to={3*settle}
.meas tran charge_input_aoi_s_a1     integ i(Vinput_aoi_s_a1)  from={settle}   to={2*settle}
.meas tran energy_up_aoi_s_a1        param='-vdd*charge_up_aoi_s_a1'
.meas tran energy_down_aoi_s_a1      param='-vdd*charge_down_aoi_s_a1'
.meas tran capacitance_aoi_s_a1      param='-charge_input_aoi_s_a1/vdd'

.meas tran delay_rise_clocked_a0     trig v(input_clocked_a0) val={vdd/2} rise=1  targ v(x_clocked_a0) val={vdd/2} rise=1
.meas tran delay_fall_clocked_a0     trig v(input_clocked_a0) val={vdd/2} fall=1  targ v(x_clocked_a0) val={vdd/2} fall=1
.meas tran charge_up_clocked_a0      integ i(Vsupply_clocked_a0) from={settle}   to={2*settle}
.meas tran charge_down_clocked_a0    integ i(Vsupply_clocked_a0) from={2*settle} to={3*settle}
.meas tran charge_input_clocked_a0   integ i(Vinput_clocked_a0)  from={settle}   to={2*settle}
.meas tran energy_up_clocked_a0      param='-vdd*charge_up_clocked_a0'
.meas tran energy_down_clocked_a0    param='-vdd*charge_down_clocked_a0'
.meas tran capacitance_clocked_a0    param='-charge_input_clocked_a0/vdd'

.meas tran delay_rise_clocked_a1     trig v(input_clocked_a1) val={vdd/2} rise=1  targ v(x_clocked_a1) val={vdd/2} rise=1
.meas tran delay_fall_clocked_a1     trig v(input_clocked_a1) val={vdd/2} fall=1  targ v(x_clocked_a1) val={vdd/2} fall=1
.meas tran charge_up_clocked_a1      integ i(Vsupply_clocked_a1) from={settle}   to={2*settle}
.meas tran charge_down_clocked_a1    integ i(Vsupply_clocked_a1) from={2*settle} to={3*settle}
.meas tran charge_input_clocked_a1   integ i(Vinput_clocked_a1)  from={settle}   to={2*settle}
.meas tran energy_up_clocked_a1      param='-vdd*charge_up_clocked_a1'
.meas tran energy_down_clocked_a1    param='-vdd*charge_down_clocked_a1'
.meas tran capacitance_clocked_a1    param='-charge_input_clocked_a1/vdd'

.meas tran delay_rise_clocked_s_a0   trig v(input_clocked_s_a0) val={vdd/2} fall=1  targ v(x_clocked_s_a0) val={vdd/2} rise=1
.meas tran delay_fall_clocked_s_a0   trig v(input_clocked_s_a0) val={vdd/2} rise=1  targ v(x_clocked_s_a0) val={vdd/2} fall=1
.meas tran charge_up_clocked_s_a0    integ i(Vsupply_clocked_s_a0) from={settle}   to={2*settle}
.meas tran charge_down_clocked_s_a0  integ i(Vsupply_clocked_s_a0) from={2*settle} to={3*settle}
.meas tran charge_input_clocked_s_a0 integ i(Vinput_clocked_s_a0)  from={settle}   to={2*settle}
.meas tran energy_up_clocked_s_a0    param='-vdd*charge_up_clocked_s_a0'
.meas tran energy_down_clocked_s_a0  param='-vdd*charge_down_clocked_s_a0'
.meas tran capacitance_clocked_s_a0  param='-charge_input_clocked_s_a0/vdd'

.meas tran delay_rise_clocked_s_a1   trig v(input_clocked_s_a1) val={vdd/2} rise=1  targ v(x_clocked_s_a1) val={vdd/2} rise=1
.meas tran delay_fall_clocked_s_a1   trig v(input_clocked_s_a1) val={vdd/2} fall=1  targ v(x_clocked_s_a1) val={vdd/2} fall=1
.meas tran charge_up_clocked_s_a1    integ i(Vsupply_clocked_s_a1) from={settle}   to={2*settle}
.meas tran charge_down_clocked_s_a1  integ i(Vsupply_clocked_s_a1) from={2*settle} to={3*settle}
.meas tran charge_input_clocked_s_a1 integ i(Vinput_clocked_s_a1)  from={settle}   to={2*settle}
.meas tran energy_up_clocked_s_a1    param='-vdd*charge_up_clocked_s_a1'
.meas tran energy_down_clocked_s_a1  param='-vdd*charge_down_clocked_s_a1'
.meas tran capacitance_clocked_s_a1  param='-charge_input_clocked_s_a1/vdd'

.control
set num_threads = 1
.endc

.end
