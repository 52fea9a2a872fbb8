seam device study sweeps
*======== sweeps.sp  threshold and drive sweeps of one session ========
* The committed deck holds the tt_027C_0v50 session of the combined models and
* runs by hand with ngspice -b devices/sweeps.sp; devices/study.py fills in the
* model set, section and corner of each session.

*-------- corner ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param    corner_vdd    = 0.50
.csparam  corner_temp   = 27
.csparam  corner_supply = {corner_vdd}

*-------- document device ------------------------------------------------------
* nfet_01v8, W = 5 um. The gate and drain sources sit on the source node, so
* VGS and VDS stay fixed while the source is lifted above the grounded bulk.
.param  document_length = 1

vdocument_source  document_s  0           0
vdocument_gate    document_g  document_s  1.8
vdocument_drain   document_d  document_s  0.05
xdocument  document_d  document_g  document_s  0  sky130_fd_pr__nfet_01v8  w=5  l={document_length}

*-------- library devices ------------------------------------------------------
* Widths near those of the drive-1 cells. Both devices start on, at
* VGS = VDS = VDD.
.param  library_length = 0.15

vlibrary_supply   library_vdd  0  {corner_vdd}
vnfet_gate        nfet_g       0  {corner_vdd}
xnfet  library_vdd  nfet_g  0  0  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l={library_length}

vpfet_gate        pfet_g       0  0
vpfet_drain       pfet_d       0  0
xpfet  pfet_d  pfet_g  library_vdd  library_vdd  sky130_fd_pr__pfet_01v8  w=1.0  l={library_length}

.control
set num_threads = 1
set numdgt = 10

*-------- body effect, 27 C ----------------------------------------------------
foreach vsb 0 0.3 0.6 0.9 1.2
  alter vdocument_source dc = $vsb
  op
  let vth = @m.xdocument.msky130_fd_pr__nfet_01v8[vth]
  let id  = -i(vdocument_drain)
  echo study body vsb=$vsb
  print vth id
end
alter vdocument_source dc = 0

*-------- temperature, VSB = 0 -------------------------------------------------
foreach temperature -40 27 125
  option temp = $temperature
  op
  let vth = @m.xdocument.msky130_fd_pr__nfet_01v8[vth]
  let id  = -i(vdocument_drain)
  echo study temperature temp=$temperature
  print vth id
end

*-------- drain current at VGS = 0.5 V -----------------------------------------
alter vdocument_gate dc = 0.5
foreach temperature -40 125
  option temp = $temperature
  op
  let id = -i(vdocument_drain)
  echo study low_gate temp=$temperature
  print id
end

*-------- drawn length, 27 C ---------------------------------------------------
* Each reset parses the circuit again, so the model bin follows the length and
* the sources and temperature return to their values above.
foreach length 0.15 0.2 0.3 0.5 0.8 1 1.5 2 4
  alterparam document_length = $length
  reset
  op
  let vth = @m.xdocument.msky130_fd_pr__nfet_01v8[vth]
  let id  = -i(vdocument_drain)
  echo study length l=$length
  print vth id
end
alterparam document_length = 1

*-------- library devices at the corner ----------------------------------------
* Currents are the model's own drain current. The source currents hold a gmin
* floor of about 1e-12 S times VDD, above every off-current at ss.
foreach length 0.15 0.16 0.17 0.18 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 1
  alterparam library_length = $length
  reset
  option temp = $&corner_temp
  op
  let nfet_on  = @m.xnfet.msky130_fd_pr__nfet_01v8_lvt[id]
  let pfet_on  = @m.xpfet.msky130_fd_pr__pfet_01v8[id]
  let nfet_vth = @m.xnfet.msky130_fd_pr__nfet_01v8_lvt[vth]
  let pfet_vth = @m.xpfet.msky130_fd_pr__pfet_01v8[vth]
  echo study library_on l=$length
  print nfet_on pfet_on nfet_vth pfet_vth

  alter vnfet_gate dc = 0
  alter vpfet_gate dc = $&corner_supply
  op
  let nfet_off = @m.xnfet.msky130_fd_pr__nfet_01v8_lvt[id]
  let pfet_off = @m.xpfet.msky130_fd_pr__pfet_01v8[id]
  echo study library_off l=$length
  print nfet_off pfet_off
end

echo study done
.endc

.end
