# seam_mux2_1 sizing

## 1. Devices

seam_mux2_1 is a two-input multiplexer of drive strength 1 built from two clocked inverters. An inverter on S makes select_bar. The clocked inverter of A0 drives middle while S is low, through the nfet stack A0 over select_bar and the pfet stack S over A0. The clocked inverter of A1 drives middle while S is high, through the nfet stack A1 over S and the pfet stack select_bar over A1. The output inverter drives X from middle, so X is A0 when S is low and A1 when S is high. The cell is 9 sites wide (4.14 um), as wide as the kit's sky130_fd_sc_hd__mux2_1. A first layout of 8 sites passed DRC and LVS, but the flow's router found no access point on its S and A1 pins (DRT-0073), because the cell's own met1 routes covered them. The ninth site, taken between the select gate and the A0 gate of A0's clocked inverter, gives S an li1 arm with room for the router's mcon and moves A1 clear of the met1 routes.

The twelve devices and their widths are given in the table below. The schematic is `cells/seam_mux2_1/seam_mux2_1.cdl`.

| Device | Model | Gate | Drain | Source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | S | select_bar | VGND | 0.42 | 0.18 |
| XP0 | sky130_fd_pr__pfet_01v8 | S | select_bar | VPWR | 0.545 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8_lvt | select_bar | a0_pull_down | VGND | 0.42 | 0.18 |
| XN2 | sky130_fd_pr__nfet_01v8_lvt | A0 | middle | a0_pull_down | 0.42 | 0.18 |
| XP1 | sky130_fd_pr__pfet_01v8 | S | a0_pull_up | VPWR | 0.545 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | A0 | middle | a0_pull_up | 0.545 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8_lvt | A1 | middle | a1_pull_down | 0.42 | 0.18 |
| XN4 | sky130_fd_pr__nfet_01v8_lvt | S | a1_pull_down | VGND | 0.42 | 0.18 |
| XP3 | sky130_fd_pr__pfet_01v8 | A1 | middle | a1_pull_up | 0.545 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | select_bar | a1_pull_up | VPWR | 0.545 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8_lvt | middle | X | VGND | 0.42 | 0.18 |
| XP5 | sky130_fd_pr__pfet_01v8 | middle | X | VPWR | 0.48 | 0.15 |

The layout sets the limits of these widths. Every nfet of the S inverter and of both clocked inverters is 0.42 um, because the lower poly contacts need that diffusion height. Their pfets share one width, which may lie from 0.42 to 0.545 um so that the upper poly contacts keep their room. The output nfet may lie from 0.42 to 0.52 um and the output pfet from 0.42 to 1.00 um.

The widths were chosen at ss_n40C_0v45 on the fanout-of-one circuit of the topology bench (section 5), run with the kit's `spinit`, by taking the set with the shortest slowest delay over all eight arcs. A first grid of 162 decks ran XP0 and the stack pfets each at 0.42, 0.48 and 0.545 um, XN5 at 0.42, 0.47 and 0.52 um and XP5 at 0.42, 0.50, 0.60, 0.70, 0.85 and 1.00 um. Its best set had every pfet of the S inverter and the stacks at 0.545 um, XN5 at 0.42 um and XP5 at 0.50 um, with a slowest delay of 21.10 us. A second grid ran XP5 from 0.42 to 0.56 um in steps of 0.02 um at those widths, and its slowest delays are listed in the table below.

| XP5 (um) | 0.42 | 0.44 | 0.46 | 0.48 | 0.50 | 0.52 | 0.54 | 0.56 |
|---|---|---|---|---|---|---|---|---|
| Slowest delay (us) | 22.37 | 21.69 | 21.25 | 20.95 | 21.10 | 21.27 | 21.44 | 21.63 |

The two slowest arcs are both S switching with A0 high, and each passes through the S inverter and then a stack of two devices. When S rises, XN0 must pull select_bar low before XP4 and XP3 raise middle. When S falls, XP0 must raise select_bar before XN1 and XN2 pull middle low. The stack pfets and XP0 are therefore widest at the layout's limit, and XP0 at 0.48 um instead of 0.545 um lengthens the slowest arc to 21.81 us. The output pfet loads middle, whose rise is the slow half of the fall of X. At 0.48 um it balances the rise and the fall of X in the slowest arc.

## 2. Choice of topology

Three topologies of twelve devices were compared on the same bench at ss_n40C_0v45. (T) has inverters on A0 and A1 whose outputs pass through two transmission gates to the output inverter. (A) is an AOI22 with an inverter on S and an output inverter. (C) is the cell of section 1. The schematics of T and A are `seam_mux2_1_tg` and `seam_mux2_1_aoi` in `cells/seam_mux2_1/candidates.cdl`, at the widths of their best slowest delay from the earlier grids. In T every nfet is 0.42 um except the output nfet at 0.52 um, the S inverter pfet is 0.60 um, the input inverter pfets are 0.70 um, and the transmission gate and output pfets are 0.50 um. A has every nfet at 0.42 um, every pfet of the S inverter and the AOI22 at 0.60 um and the output pfet at 0.50 um.

The delays of the three candidates at ss_n40C_0v45 are compared in the table below. A rise delay is the one in which X rises.

| Switching input | Other inputs | T, rise/fall (ns) | A, rise/fall (ns) | C, rise/fall (ns) |
|---|---|---|---|---|
| A0 | S low, A1 low | 15949 / 17731 | 16379 / 14391 | 15242 / 17329 |
| A1 | S high, A0 low | 15630 / 17918 | 14350 / 12176 | 15181 / 17345 |
| S | A0 high, A1 low | 17638 / 17226 | 21773 / 21014 | 20948 / 20936 |
| S | A0 low, A1 high | 13919 / 14860 | 14339 / 15814 | 15152 / 17757 |
| Slowest | | 17918 | 21773 | 20948 |

T is the fastest. Its slowest arc is 14% shorter than that of C, and C's is 17% longer than T's. A's slowest arc is 4% longer than C's. In T and in C the S arc with A0 high carries the S inverter and a second stage, but T's second stage is a single transmission gate driven by an input inverter, against a stack of two devices in C.

T was not drawn. The generator's placement study of T, which is not a finished layout, found that its two transmission gate columns each split their gate (nfet select_bar and pfet S, then nfet S and pfet select_bar) and sit next to each other between three contact columns (a0_bar, node and a1_bar), each of which must join its nfet to its pfet. Each split column needs two poly contacts, one above the nfets and one below the pfets. At the 0.46 um pitch the join straps and the contact pads cannot both use li1, so the joins need met1 verticals. The crossing of S and select_bar between the two columns then needs a third layer, and a poly jog could give it only with 0.9 um between the two contact heights, against about 0.54 um available. C avoids this because its two split gates sit at the two ends of the pair of clocked inverters, next to the S inverter and the output inverter.

A needs 10 sites, over the kit's 9. The only order of shared diffusion of its AOI22 ends the pfet row on the inner node at both ends, so both the S inverter and the output inverter need a break in the pfet diffusion.

The energy drawn from the cell's supply over each 60 us half of the bench and the capacitance of the switching input are listed in the table below. The energy counts one transition of X and the leakage over the window. The capacitance is the charge drawn by the switching input over the window that follows its rise, divided by the swing, so it includes the charge that the output's swing couples back onto the pin. "Up" is the half after the input rises and "down" the half after it falls.

| Switching input | Other inputs | T, energy up/down (fJ) | T, C (fF) | A, energy up/down (fJ) | A, C (fF) | C, energy up/down (fJ) | C, C (fF) |
|---|---|---|---|---|---|---|---|
| A0 | S low, A1 low | 0.525 / 0.459 | 0.920 | 0.452 / 0.354 | 0.821 | 0.417 / 0.333 | 0.799 |
| A1 | S high, A0 low | 0.525 / 0.458 | 0.920 | 0.393 / 0.334 | 0.845 | 0.417 / 0.333 | 0.799 |
| S | A0 high, A1 low | 0.279 / 0.818 | 1.330 | 0.242 / 0.841 | 1.494 | 0.226 / 0.787 | 1.469 |
| S | A0 low, A1 high | 0.476 / 0.540 | 1.606 | 0.456 / 0.539 | 1.630 | 0.481 / 0.526 | 1.517 |

## 3. Delays into a fanout of one

The delays of each arc of the cell into one seam_inv_1 input are listed in the table below.

| Corner | Switching input | Other inputs | Rise (ns) | Fall (ns) |
|---|---|---|---|---|
| ss_n40C_0v45 | A0 | S low, A1 low | 15242 | 17329 |
| ss_n40C_0v45 | A1 | S high, A0 low | 15181 | 17345 |
| ss_n40C_0v45 | S | A0 high, A1 low | 20948 | 20936 |
| ss_n40C_0v45 | S | A0 low, A1 high | 15152 | 17757 |
| tt_027C_0v50 | A0 | S low, A1 low | 56.55 | 73.94 |
| tt_027C_0v50 | A1 | S high, A0 low | 56.52 | 73.91 |
| tt_027C_0v50 | S | A0 high, A1 low | 81.85 | 87.87 |
| tt_027C_0v50 | S | A0 low, A1 high | 57.63 | 75.68 |

The slowest delay of each edge gives the ratio in the table below.

| Corner | Slowest rise (ns) | Slowest fall (ns) | Rise/fall |
|---|---|---|---|
| ss_n40C_0v45 | 20948 (S, A0 high) | 20936 (S, A0 high) | 1.001 |
| tt_027C_0v50 | 81.85 (S, A0 high) | 87.87 (S, A0 high) | 0.931 |

At the sizing corner the slowest rise and the slowest fall are equal to within 0.1%.

## 4. Delays into a fanout of four

A cell of drive strength 1 is used at fanouts up to about four. The delays of each arc into four seam_inv_1 inputs are listed in the table below, for the widths of section 1 and for the output pfet XP5 at 1.00 um with the other widths unchanged.

| Corner | Switching input | Other inputs | XP5 0.48 um, rise/fall (ns) | XP5 1.00 um, rise/fall (ns) |
|---|---|---|---|---|
| ss_n40C_0v45 | A0 | S low, A1 low | 23545 / 21791 | 22608 / 25864 |
| ss_n40C_0v45 | A1 | S high, A0 low | 23483 / 21807 | 22534 / 25884 |
| ss_n40C_0v45 | S | A0 high, A1 low | 29237 / 25313 | 28304 / 29464 |
| ss_n40C_0v45 | S | A0 low, A1 high | 23441 / 22131 | 22493 / 26272 |
| tt_027C_0v50 | A0 | S low, A1 low | 91.48 / 93.11 | 80.31 / 109.6 |
| tt_027C_0v50 | A1 | S high, A0 low | 91.45 / 93.08 | 80.25 / 109.5 |
| tt_027C_0v50 | S | A0 high, A1 low | 116.7 / 105.6 | 105.6 / 122.2 |
| tt_027C_0v50 | S | A0 low, A1 high | 92.51 / 93.41 | 81.28 / 110.0 |

The slowest delays of each edge into a fanout of four are compared in the table below.

| Corner | XP5 (um) | Slowest rise (ns) | Slowest fall (ns) | Rise/fall |
|---|---|---|---|---|
| ss_n40C_0v45 | 0.48 | 29237 | 25313 | 1.155 |
| ss_n40C_0v45 | 1.00 | 28304 | 29464 | 0.961 |
| tt_027C_0v50 | 0.48 | 116.7 | 105.6 | 1.105 |
| tt_027C_0v50 | 1.00 | 105.6 | 122.2 | 0.864 |

The 1.00 um output pfet shortens every rise of X by 3% to 12%, but it loads middle and lengthens every fall by more. Its slowest arc is 0.8% longer at ss_n40C_0v45 and 4.7% longer at tt_027C_0v50 than with XP5 at 0.48 um, so the narrower pfet is kept at a fanout of four as well. With XN5 also widened to 0.52 um, the slowest arc into a fanout of four is 29180 ns at ss_n40C_0v45, 0.2% shorter than with the widths of section 1, and 122.2 ns at tt_027C_0v50. Its slowest arc into a fanout of one at ss_n40C_0v45 is 24988 ns, 19% longer than the chosen widths give.

## 5. Bench

The bench `cells/seam_mux2_1/sizing.sp` holds eight copies of the cell driven by the same ideal linear ramp, one for each arc into a fanout of one and one for each arc into a fanout of four. Each load is an inverter of the devices of `cells/seam_inv_1/seam_inv_1.cdl`, written out in the bench because `cells/run_sizing.py` takes one include per bench. `cells/run_sizing.py` reads the eight fanout-of-one measures, and the fanout-of-four measures, named with the suffix `_fanout4`, are in its `ngspice.log`. Delays are taken from 50% of VDD on the input to 50% of VDD on X. VGND and VNB are at 0 V, and VPWR and VPB are at VDD. The run folder holds the kit's `spinit` as `.spiceinit`, which sets `ngbehavior=hsa` as signoff does. The conditions at each corner are listed in the table below.

| Corner | Models | Temperature | VDD | Ramp, 0 to 100% | Ramp / slowest delay |
|---|---|---|---|---|---|
| ss_n40C_0v45 | `combined`, section ss | -40 C | 0.45 V | 400 ns | 2% |
| tt_027C_0v50 | `combined`, section tt | 27 C | 0.50 V | 1.5 ns | 2% |

The bench `cells/seam_mux2_1/topology.sp` holds the same four arcs for each of T, A and C at ss_n40C_0v45, loaded by `seam_inv_1` itself. Each copy there has its own supply and input source, whose integrated currents give the energies and capacitances of section 2. The schematics carry no diffusion areas or perimeters, so the drain junction capacitance is missing from all these figures.

## 6. Reproduction

The delays of sections 3 and 4 were produced from the project root with the command below, which runs the sizing bench at both corners in `build/sizing/seam_mux2_1/<corner>/`.

```
OMP_NUM_THREADS=1 .venv/bin/python cells/run_sizing.py seam_mux2_1
```

The figures of section 2 were produced by the topology bench, run from a folder that holds the kit's `spinit` as `.spiceinit`, with PROJECT standing for the project's root. ngspice finds the included schematics beside the bench.

```
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
OMP_NUM_THREADS=1 ngspice -b PROJECT/cells/seam_mux2_1/topology.sp
```

The figures with XP5 at 1.00 um came from the same sizing bench, rendered for each corner as `cells/run_sizing.py` renders it, with its include pointed at a copy of the schematic whose XP5 line has `w=1.0`. At ss_n40C_0v45 the commands below, run in an empty folder, give them.

```
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
cp PROJECT/cells/seam_mux2_1/sizing.sp .
sed 's/^\(XP5 .* w=\)0.48 /\11.0  /' PROJECT/cells/seam_mux2_1/seam_mux2_1.cdl > seam_mux2_1.cdl
OMP_NUM_THREADS=1 ngspice -b sizing.sp
```
