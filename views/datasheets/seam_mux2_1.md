# seam_mux2_1

seam_mux2_1 is a cell of the seam library. Its kit counterpart, named in its cell.toml, is sky130_fd_sc_hd__mux2_1. The figures below come from the Liberty files of tt_027C_0v50 (0.5 V, 27 C) and ss_n40C_0v45 (0.45 V, -40 C).

## 1. Function

seam_mux2_1 is a combinational cell with X = (A0 & !S) | (A1 & S). The truth table below is evaluated from that function, and the Liberty function at every corner gives the same table.

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## 2. Pins

The signal pins and their capacitance at each corner are listed below. The supply pins are VPWR, VGND, VPB and VNB. A blank entry is a pin with no capacitance in the Liberty.

| Pin | Direction | Capacitance tt_027C_0v50 (fF) | Capacitance ss_n40C_0v45 (fF) |
|---|---|---|---|
| A0 | input | 1.311 | 1.227 |
| A1 | input | 1.409 | 1.325 |
| S | input | 3.527 | 3.349 |
| X | output |  |  |

## 3. Area

The cell area comes from the Liberty and the kit cell's size from the kit LEF. Widths are given in sites of 0.46 um, and seam_mux2_1 takes 1.000 times the area of sky130_fd_sc_hd__mux2_1.

| Cell | Area (um2) | Width (um) | Width (sites) |
|---|---|---|---|
| seam_mux2_1 | 11.26 | 4.140 | 9 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 4.140 | 9 |

## 4. Timing and energy

Delays run from 50% of the input swing to 50% of the output swing, and slews from 20% to 80%, as the Liberty thresholds give. The energy is the sum of the rise and fall internal energy of the arc.

At tt_027C_0v50 every figure is the table entry at an input slew of 50 ns (point 3 of 5) and a load of 6.6 fF (point 3 of 5) of the delay_5x5 template.

| Arc | Rise delay (ns) | Fall delay (ns) | Rise slew (ns) | Fall slew (ns) | Internal energy (fJ) |
|---|---|---|---|---|---|
| A0 to X | 192.4 | 198.0 | 111.3 | 60.17 | 1.118 |
| A1 to X | 195.4 | 204.8 | 111.6 | 61.76 | 1.134 |
| S to X when !A0&A1 | 201.0 | 208.7 | 112.0 | 58.23 | 2.069 |
| S to X when A0&!A1 | 258.0 | 244.2 | 111.6 | 58.49 | 2.169 |

At ss_n40C_0v45 every figure is the table entry at an input slew of 14000 ns (point 3 of 5) and a load of 6.1 fF (point 3 of 5) of the delay_5x5 template.

| Arc | Rise delay (ns) | Fall delay (ns) | Rise slew (ns) | Fall slew (ns) | Internal energy (fJ) |
|---|---|---|---|---|---|
| A0 to X | 54170 | 51440 | 27880 | 15380 | 0.8816 |
| A1 to X | 55260 | 52980 | 28020 | 15610 | 0.8942 |
| S to X when !A0&A1 | 55850 | 53830 | 27970 | 15200 | 1.609 |
| S to X when A0&!A1 | 70130 | 64180 | 27910 | 15270 | 1.691 |

## 5. Leakage

Leakage is listed for each input state that the Liberty gives, with the cell's cell_leakage_power last.

| State | tt_027C_0v50 (fW) | ss_n40C_0v45 (fW) |
|---|---|---|
| !A0&!A1&!S | 2735 | 0.1349 |
| !A0&!A1&S | 6071 | 0.2999 |
| !A0&A1&!S | 2768 | 0.1416 |
| !A0&A1&S | 9580 | 0.5074 |
| A0&!A1&!S | 6244 | 0.3424 |
| A0&!A1&S | 6105 | 0.3067 |
| A0&A1&!S | 4561 | 0.2521 |
| A0&A1&S | 7897 | 0.4171 |
| cell_leakage_power | 5745 | 0.3003 |

## 6. Source

The Liberty files (`build/lib/seam__tt_027C_0v50.lib`, `build/lib/seam__ss_n40C_0v45.lib`) are made by `make lib`, which runs seam/characterise.py and seam/liberty.py. This page was written by `python -m seam.datasheet --cell seam_mux2_1 --lib build/lib/seam__tt_027C_0v50.lib --lib build/lib/seam__ss_n40C_0v45.lib --out build/datasheets/seam_mux2_1.md` (seam/datasheet.py) from those files, `cells/seam_mux2_1/cell.toml` and the kit LEF `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`.
