# seam_sdff_1 sizing

## 1. Design

seam_sdff_1 is a scan flip-flop of drive strength 1 that stores on the rising edge of CLK. Q takes D when SCE is low and SCD when SCE is high. Its pins are named as those of the kit's sky130_fd_sc_hd__sdfxtp_1, so that a design can map to either library. The pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, stored on its rising edge |
| D | input | data, taken while SCE is low |
| SCD | input | scan data, taken while SCE is high |
| SCE | input | scan enable |
| Q | output | stored value |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | body | n-well and p-well |

The flop is a master-slave pair of transmission-gate latches with clocked feedback, with the scan mux in front. The mux has an inverter on SCE, which makes sce_bar, and two clocked inverters into the node mux_bar, which holds the inverse of the selected input. The clocked inverter of D drives mux_bar while SCE is low and that of SCD while SCE is high. Two inverters in series make clock_bar and clock_buffered from CLK. The master gate passes mux_bar to master while CLK is low, and while CLK is high a clocked inverter fed by master_bar closes the master loop. The slave gate passes master_bar to slave while CLK is high, and its own clocked feedback closes the slave loop while CLK is low. The output inverter drives Q from slave_bar, so Q takes the selected input at the rising edge of CLK.

## 2. Devices

The 32 devices and their sizes are given in the table below. The schematic is `cells/seam_sdff_1/seam_sdff_1.cdl`.

| Device | Model | Gate | Drain | Source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | SCE | sce_bar | VGND | 0.42 | 0.17 |
| XP0 | sky130_fd_pr__pfet_01v8 | SCE | sce_bar | VPWR | 0.52 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8_lvt | D | mux_bar | data_pull_down | 0.52 | 0.17 |
| XN2 | sky130_fd_pr__nfet_01v8_lvt | sce_bar | data_pull_down | VGND | 0.52 | 0.17 |
| XP1 | sky130_fd_pr__pfet_01v8 | D | mux_bar | data_pull_up | 0.52 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | SCE | data_pull_up | VPWR | 0.52 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8_lvt | SCD | mux_bar | scan_pull_down | 0.52 | 0.17 |
| XN4 | sky130_fd_pr__nfet_01v8_lvt | SCE | scan_pull_down | VGND | 0.52 | 0.17 |
| XP3 | sky130_fd_pr__pfet_01v8 | SCD | mux_bar | scan_pull_up | 0.52 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | sce_bar | scan_pull_up | VPWR | 0.52 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8_lvt | CLK | clock_bar | VGND | 0.42 | 0.17 |
| XP5 | sky130_fd_pr__pfet_01v8 | CLK | clock_bar | VPWR | 0.52 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8_lvt | clock_bar | clock_buffered | VGND | 0.42 | 0.17 |
| XP6 | sky130_fd_pr__pfet_01v8 | clock_bar | clock_buffered | VPWR | 0.52 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8_lvt | clock_bar | master | mux_bar | 0.52 | 0.17 |
| XP7 | sky130_fd_pr__pfet_01v8 | clock_buffered | master | mux_bar | 0.52 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8_lvt | master | master_bar | VGND | 0.42 | 0.17 |
| XP8 | sky130_fd_pr__pfet_01v8 | master | master_bar | VPWR | 0.52 | 0.15 |
| XN9 | sky130_fd_pr__nfet_01v8_lvt | master_bar | master | master_hold_pull_down | 0.42 | 0.17 |
| XN10 | sky130_fd_pr__nfet_01v8_lvt | clock_buffered | master_hold_pull_down | VGND | 0.42 | 0.17 |
| XP9 | sky130_fd_pr__pfet_01v8 | master_bar | master | master_hold_pull_up | 0.42 | 0.15 |
| XP10 | sky130_fd_pr__pfet_01v8 | clock_bar | master_hold_pull_up | VPWR | 0.42 | 0.15 |
| XN11 | sky130_fd_pr__nfet_01v8_lvt | clock_buffered | slave | master_bar | 0.52 | 0.17 |
| XP11 | sky130_fd_pr__pfet_01v8 | clock_bar | slave | master_bar | 0.52 | 0.15 |
| XN12 | sky130_fd_pr__nfet_01v8_lvt | slave | slave_bar | VGND | 0.42 | 0.17 |
| XP12 | sky130_fd_pr__pfet_01v8 | slave | slave_bar | VPWR | 0.52 | 0.15 |
| XN13 | sky130_fd_pr__nfet_01v8_lvt | slave_bar | slave | slave_hold_pull_down | 0.42 | 0.17 |
| XN14 | sky130_fd_pr__nfet_01v8_lvt | clock_bar | slave_hold_pull_down | VGND | 0.42 | 0.17 |
| XP13 | sky130_fd_pr__pfet_01v8 | slave_bar | slave | slave_hold_pull_up | 0.42 | 0.15 |
| XP14 | sky130_fd_pr__pfet_01v8 | clock_buffered | slave_hold_pull_up | VPWR | 0.42 | 0.15 |
| XN15 | sky130_fd_pr__nfet_01v8_lvt | slave_bar | Q | VGND | 0.42 | 0.17 |
| XP15 | sky130_fd_pr__pfet_01v8 | slave_bar | Q | VPWR | 0.52 | 0.15 |

These are the sizes of the transmission-gate latch that the flop study chose (the seam scan flop latch study, sections 1 and 3), and the schematic holds the same devices, nodes and sizes as the one the study writes of its chosen candidate (`python studies/flops/study.py --schematic tests/cases/sdff_schematic.cdl`). The lengths are those of `tech/devices.toml`, 0.17 um for the nfet_01v8_lvt and 0.15 um for the pfet_01v8, and every device is one finger. The SCE inverter, both clock inverters, the latch inverters and the output inverter take the drive-1 inverter's widths of 0.42 um and 0.52 um. Every device of the two clocked inverters of the mux, and both devices of the master and slave gates, are 0.52 um wide. The four devices of each clocked feedback stay at the least width of 0.42 um, because they only hold the node while the gates are shut.

The study ran three sizings of the gates beside the chosen one at ss_n40C_0v45. Two pfet fingers of 0.52 um on each gate shortened the rising clock-to-Q by 5% but lengthened the falling one by 4% and both setups by about 1.5 us, for two more sites in its estimate. One pfet finger of 0.995 um was slower than one of 0.52 um in every figure, and gates of 0.42 um were slower in every figure and had a lower write margin. One 0.52 um finger on each device of the gates was therefore taken.

No length or width lies within 3 nm of an edge that two model bins share. The nfet_01v8_lvt length of 0.17 um lies 10 nm below its edge at 0.18 um, and the pfet_01v8 width of 0.52 um lies 30 nm below its edge at 0.55 um. `python -m seam.spice.bins cells/seam_sdff_1/seam_sdff_1.cdl build/extracted/seam_sdff_1.spice` finds no breach in the schematic or in the extracted netlist of the present generator.

## 3. Figures at the slow corner

The figures of the chosen latch at ss_n40C_0v45, on the schematic and with 30 mismatch samples, are given in the table below (the seam scan flop latch study, section 4). The worst sample's seed is given in parentheses, and for the lowest VDD it is that of the first sample to fail one step below. The setup of D is the larger of its rising and falling cases, and that of SCE the largest of its four cases.

| Figure | Nominal | Worst of 30 samples (seed) |
|---|---|---|
| Capture of every pattern at 0.45 V | yes | 30 of 30 |
| Setup of D (us) | 66.3 | 190.4 (23) |
| Setup of SCE (us) | 80.2 | 203.6 (23) |
| Clock-to-Q, Q rising (us) | 89.4 | 170.2 (25) |
| Clock-to-Q, Q falling (us) | 99.0 | 187.3 (14) |
| CLK pin capacitance (fF) | 1.155 | 1.160 (6) |
| Write margin at the bench period | x26.9, fails x32 | x11.3 (14) |
| Lowest VDD, every pattern (V) | 0.115 | 0.195 (2) |

The study ran with input ramps of 25 us, a load of 4.8 fF on Q and a clock period of 800 us. Its schematic carries diffusion areas and perimeters taken from the drawn seam_inv_1 and seam_nand2_1 and a wiring capacitance on each node estimated from their extracted netlists. The figures come from the study run below, with the three candidates side by side on three cores, which took 1255 s and wrote `studies/flops/results.json`.

```
OMP_NUM_THREADS=1 taskset -c 5,6,7 .venv/bin/python studies/flops/study.py
```

## 4. Layout

The generator `cells/seam_sdff_1/layout.py` draws the cell 24 sites wide, 11.04 um by 2.72 um, an area of 30.029 um2. The kit's sky130_fd_sc_hd__sdfxtp_1 is 21 sites wide (9.66 um), so the cell misses issue 10's bound of 21 sites by three sites and its aim of 18 sites by six. The study's estimate for this latch was 35 sites (the seam scan flop latch study, section 3).

The cell holds four diffusions, one after another along the row and each drawn by one call of `RowCell.strip` for its nfets and one for its pfets. They are listed in the table below. The second clock inverter sits in the master's diffusion, and its gate is the poly hub that clock_bar reaches from the first clock inverter on met1 and that the pfet half of the master hold stack's clock gate joins on poly.

| Diffusion | Devices, left to right | Gates | Left end (um) | Right end (um) |
|---|---|---|---|---|
| Scan mux | SCE inverter, clocked inverter of D, clocked inverter of SCD | 5 | 0.135 | 3.310 |
| Master | master gate, master hold stack, second clock inverter | 4 | 3.580 | 5.825 |
| Slave | first clock inverter, master inverter, slave gate, slave hold stack, slave inverter | 6 | 6.095 | 9.935 |
| Output | output inverter | 1 | 10.205 | 10.905 |

The three breaks between them are 0.27 um, the least that difftap.3 allows, and both ends keep half of it from the side edges. Each diffusion ends 0.125 um beyond the centre of its outer contacts.

## 5. Width against the kit's cell

The devices of the scan mux and both gates are 0.52 um wide, as the study chose, and the strips of the scan mux, the master and the slave change width inside a diffusion. `RowCell.strip` places each width step at the contact between the two gates, moved towards the narrower gate until the wider diffusion runs 0.25 um beyond the wider gate (poly.7). The narrower gate's poly must still keep 0.075 um from that diffusion (poly.4). Between a 0.42 um and a 0.52 um nfet the two gates therefore lie at least 0.495 um apart across their shared contact, against 0.45 um where the widths are equal.

The nfets are 0.17 um long, so a gate keeps 0.225 um from the centre of each contact beside it (licon.11), and the two gates of a stack lie at least 0.38 um apart (poly.2). With every gap at these least values and the breaks and ends as drawn, the four diffusions in this order would fit in 9.00 um, 20 sites. At the kit's nfet length of 0.15 um the least gaps would be 0.215 um and 0.36 um, which takes 0.32 um off that sum.

The lvtn layer of the nfets keeps half of lvtn.2 (0.19 um) from the bottom edge of the row and encloses the gates by 0.18 um (lvtn.4b), so the nfet diffusion starts 0.37 um above the row edge. The kit's own flop, with nfet_01v8 and no lvtn, starts its nfet diffusion 0.235 um above it (the kit's Magic view of sky130_fd_sc_hd__sdfxtp_1). Over a 0.52 um nfet the lowest poly contact of the generator, LOW, is centred 1.165 um above the row edge (licon.14), and under a 0.52 um pfet the highest, HIGH, is centred at 1.645 um (licon.9), 0.48 um above LOW. The gates of the hold stacks, over 0.42 um devices, have their contacts as low as 1.065 um and as high as 1.745 um. A gate whose nfet and pfet halves take different nets needs a contact on each half. Where the generator stacks the two contacts of a split gate over 0.52 um devices in one column, at LOW and HIGH, their poly pads take the longer licon.8a enclosure across so that poly.2 still fits between them, and each pad is 0.33 um wide.

Four of the six split gates are on 0.52 um devices, the two select gates of the mux, the master gate and the slave gate. The generator stacks the contacts of the far select gate and of the master gate at LOW and HIGH in one column. The master gate's column stands at the mux_bar contact of the master diffusion (3.735 um against 3.705 um), where a join of that contact's nfet and pfet would crowd the gate's contacts, so mux_bar reaches the nfet and the pfet there on met1 tracks of their own. The slave gate takes its clocks crosswise, with its pfet contact at HIGH to the left of the gate and its nfet contact at LOW to the right, each reached by met1 from its clock's track. The near select gate's nfet half takes sce_bar at LOW, and its pfet half joins the SCE gate through one block of poly that holds the SCE contact at HIGH.

The cell uses the six met1 tracks of the row, whose use is listed in the table below. The two clock lines take T2 and T5 over both latches, from the master gate at 3.735 um to the slave hold stack at 8.990 um, and clock_bar takes T4 from the first clock inverter to the hub. The nodes mux_bar and master_bar each take both T1 and T6, which leaves T3 and the rest of T4 for master and slave.

| Track | Height (um) | Nets, left to right |
|---|---|---|
| T1 | 0.51 | mux_bar, master_bar |
| T2 | 0.85 | clock_bar |
| T3 | 1.19 | SCE, master |
| T4 | 1.53 | SCE, clock_bar, slave |
| T5 | 1.87 | sce_bar, clock_buffered |
| T6 | 2.21 | mux_bar, master_bar, slave_bar |

The drawn cell spends 2.04 um more than the least gaps of the 9.00 um arrangement, in the gaps listed in the table below, each with what the generator places in it. The input pins SCE, D, SCD and CLK and the output Q are on li1 at T4, each centred on a point of the 0.46 um li1 track grid.

| Diffusion | Gap, between centres (um) | Kind | Width (um) | Over the least (um) | What it holds |
|---|---|---|---|---|---|
| Scan mux | 0.710 to 0.985 | contact to gate | 0.275 | 0.050 | the nfet's width step from the SCE inverter to the mux stack |
| Scan mux | 0.985 to 1.725 | stack | 0.740 | 0.360 | the sce_bar contact at LOW at 0.985 um, and the SCE and D pins at 1.150 and 1.610 um on neighbouring points of the li1 track grid |
| Scan mux | 2.175 to 2.960 | stack | 0.785 | 0.405 | the SCD contact and pin at 2.530 um, the first li1 track point clear of the mux_bar join at 1.950 um, with the far select gate at poly.2 from that contact's pad |
| Master | 4.155 to 4.425 | contact to gate | 0.270 | 0.045 | the width step from the master gate to the hold stack, at the limit of both poly.7 and poly.4 |
| Master | 4.425 to 5.000 | stack | 0.575 | 0.195 | the master_bar contacts of the hold stack's data gate at 4.540 um, and the nfet half of its clock gate at 5.045 um |
| Master | 5.225 to 5.475 | contact to gate | 0.250 | 0.025 | the pfet's width step from the hold stack to the second clock inverter, at the limit of both poly.7 and poly.4, and the hub's contact at HIGH |
| Slave | 6.445 to 6.770 | gate to contact | 0.325 | 0.100 | the CLK contact at 6.560 um and the CLK pin at 6.670 um |
| Slave | 7.220 to 7.670 | contact to gate | 0.450 | 0.225 | the slave gate's pfet contact at 7.455 um with the met1 of clock_bar |
| Slave | 7.670 to 8.170 | gate to contact | 0.500 | 0.275 | the slave gate's nfet contact at 7.810 um with the met1 of clock_buffered |
| Slave | 8.395 to 9.015 | stack | 0.620 | 0.240 | the slave_bar contact of the hold stack's data gate at 8.510 um, and the contacts of its clock gate at 8.990 um |
| Slave | 9.240 to 9.585 | contact to gate | 0.345 | 0.120 | the slave inverter's gate contact at 9.470 um, which takes slave from T4 |

Of the 2.04 um, the slave gate's crosswise contacts take 0.500 um, the contacts and pins of the mux inputs 0.765 um, the contacts inside the two hold stacks 0.435 um, the width steps 0.120 um, and the CLK pin and the slave inverter's contact 0.220 um.

The cell is therefore three sites wider than the kit's for reasons that add up. The 0.17 um nfet length widens every gap against the kit's 0.15 um. The study's 0.52 um devices on the mux and the gates bring width steps, and with the lvtn margin that keeps the nfet diffusion 0.37 um above the row edge they leave only 0.48 um between LOW and HIGH. The split gates on 0.52 um devices need their contacts at LOW and HIGH, stacked in one column with pads 0.33 um wide or, at the slave gate, on either side of the gate. The clock lines hold T2 and T5 across both latches, so mux_bar and master_bar each take both T1 and T6, and the joins that find no track are made on li1 or poly between the gates.

## 6. Figures of the extracted cell

The figures of the extracted netlist `build/extracted/seam_sdff_1.spice` are given in the table below. Capture errors and the lowest supply come from the benches `capture_sdff_1` and `minvdd_sdff_1` in a `signoff run signoff/seam.toml` on the drawn cell, as its `build/signoff/seam/spec/values.csv` records them, and clock-to-Q from the middle point of the CLK to Q tables (third clock slew, third load) of the ss_n40C_0v45 Liberty that `make lib` wrote, as the cell's datasheet gives it. On the hand schematic the benches gave errors = 0 at both corners and vdd_min_v = 0.180 V at tt_027C_0v50 and 0.235 V at ss_n40C_0v45 (the seam read-me, section 7).

| Figure | Corner | Value | Command |
|---|---|---|---|
| Capture errors, errors | tt_027C_0v50 | 0 | `signoff run signoff/seam.toml` |
| Capture errors, errors | ss_n40C_0v45 | 0 | `signoff run signoff/seam.toml` |
| Lowest supply, vdd_min_v (V) | tt_027C_0v50 | 0.180 | `signoff run signoff/seam.toml` |
| Lowest supply, vdd_min_v (V) | ss_n40C_0v45 | 0.115 | `signoff run signoff/seam.toml` |
| Clock-to-Q, Q rising (us) | ss_n40C_0v45 | 95.87 | `make lib` |
| Clock-to-Q, Q falling (us) | ss_n40C_0v45 | 126.5 | `make lib` |
