* ----------------------------------------------------------------------------
* bins_models_garbled.spice  a bin without lmax
* ----------------------------------------------------------------------------
* Written for tests/test_bins.py in the layout of the kit's models_fet.spice:
* the cut-down bins with the lmax of one nfet bin struck out.

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.8E-7 lmx = 2.5E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model nlowvt_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model nlowvt_model.3 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model nlowvt_model.4 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
.model pshort_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
Msky130_fd_pr__pfet_01v8_hvt  d g s b phvt_model l = {l} w = {w}
.model phvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt
