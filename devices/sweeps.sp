seam device study sweeps
*======== sweeps.sp  threshold sweeps of the reference document ========
* The committed deck holds the tt session of the combined models and runs by
* hand with ngspice -b devices/sweeps.sp; devices/study.py fills in the model
* set and section of each session.

*-------- models ---------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

*-------- document device ------------------------------------------------------
* nfet_01v8, W = 5 um. The gate and drain sources sit on the source node, so
* VGS and VDS stay fixed while the source is lifted above the grounded bulk.
.param  document_length = 1

vdocument_source  document_s  0           0
vdocument_gate    document_g  document_s  1.8
vdocument_drain   document_d  document_s  0.05
xdocument  document_d  document_g  document_s  0  sky130_fd_pr__nfet_01v8  w=5  l={document_length}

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

echo study done
.endc

.end
