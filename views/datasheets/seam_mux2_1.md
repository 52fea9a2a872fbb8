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
| A0 | input | 1.300 | 1.215 |
| A1 | input | 1.396 | 1.312 |
| S | input | 3.502 | 3.321 |
| X | output |  |  |

## 3. Area

The cell area comes from the Liberty and the kit cell's size from the kit LEF. Widths are given in sites of 0.46 um, and seam_mux2_1 takes 1.000 times the area of sky130_fd_sc_hd__mux2_1.

| Cell | Area (um2) | Width (um) | Width (sites) |
|---|---|---|---|
| seam_mux2_1 | 11.26 | 4.140 | 9 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 4.140 | 9 |

## 4. Timing and energy

Delays run from 50% of the input swing to 50% of the output swing, and slews from 20% to 80%, as the Liberty thresholds give. The energy is the sum of the rise and fall internal energy of the arc.

At tt_027C_0v50 every figure is the table entry at an input slew of 47 ns (point 3 of 5) and a load of 5.2 fF (point 3 of 5) of the delay_5x5 template.

| Arc | Rise delay (ns) | Fall delay (ns) | Rise slew (ns) | Fall slew (ns) | Internal energy (fJ) |
|---|---|---|---|---|---|
| A0 to X | 172.5 | 190.5 | 84.87 | 53.41 | 1.127 |
| A1 to X | 175.7 | 197.2 | 85.80 | 55.38 | 1.144 |
| S to X when !A0&A1 | 180.8 | 201.3 | 84.81 | 50.94 | 2.081 |
| S to X when A0&!A1 | 238.1 | 236.9 | 84.54 | 51.17 | 2.181 |

At ss_n40C_0v45 every figure is the table entry at an input slew of 15000 ns (point 3 of 5) and a load of 4.8 fF (point 3 of 5) of the delay_5x5 template.

| Arc | Rise delay (ns) | Fall delay (ns) | Rise slew (ns) | Fall slew (ns) | Internal energy (fJ) |
|---|---|---|---|---|---|
| A0 to X | 63460 | 54930 | 22550 | 18980 | 0.8892 |
| A1 to X | 65220 | 56540 | 24130 | 19150 | 0.9018 |
| S to X when !A0&A1 | 65870 | 57310 | 21130 | 18930 | 1.612 |
| S to X when A0&!A1 | 79580 | 72590 | 21090 | 19000 | 1.692 |

## 5. Leakage

Leakage is listed for each input state that the Liberty gives, with the cell's cell_leakage_power last.

| State | tt_027C_0v50 (fW) | ss_n40C_0v45 (fW) |
|---|---|---|
| !A0&!A1&!S | 3302 | 0.1716 |
| !A0&!A1&S | 6619 | 0.3396 |
| !A0&A1&!S | 3346 | 0.1767 |
| !A0&A1&S | 9599 | 0.5045 |
| A0&!A1&!S | 6283 | 0.3365 |
| A0&!A1&S | 6663 | 0.3447 |
| A0&A1&!S | 4600 | 0.2462 |
| A0&A1&S | 7916 | 0.4141 |
| cell_leakage_power | 6041 | 0.3168 |

## 6. Source

The Liberty files (`build/lib/seam__tt_027C_0v50.lib`, `build/lib/seam__ss_n40C_0v45.lib`) are made by `make lib`, which runs seam/characterise/run.py and seam/views/liberty.py. This page was written by `python -m seam.views.datasheet --cell seam_mux2_1 --lib build/lib/seam__tt_027C_0v50.lib --lib build/lib/seam__ss_n40C_0v45.lib --out build/datasheets/seam_mux2_1.md` (seam/views/datasheet.py) from those files, `cells/seam_mux2_1/cell.toml` and the kit LEF `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`.
