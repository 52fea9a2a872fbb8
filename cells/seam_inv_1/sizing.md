# seam_inv_1 sizing

## 1. Devices

seam_inv_1 is an inverter of drive strength 1 with one nfet_01v8_lvt and one pfet_01v8. Its widths are given in the table below.

| Device | Model | Gate | W (um) | L (um) |
|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | A | 0.425 | 0.18 |
| XP0 | sky130_fd_pr__pfet_01v8 | A | 1.0 | 0.15 |

The lengths are those that the device study chose and wrote into `tech/devices.toml`, 0.18 um for the nfet_01v8_lvt and 0.15 um for the pfet_01v8. The pfet is at the 1.0 um that the 2.72 um row allows. The nfet_01v8_lvt gains current with length at the slow corner, so at 0.18 um it is stronger than it was at 0.15 um and is narrowed from 0.50 um to 0.425 um, just above its 0.42 um minimum. This brings the two edges within 1% of each other at ss_n40C_0v45 and lowers the capacitance of input A. Nfet widths from 0.42 um to 0.50 um were run through the same bench with a copy of the schematic, and 0.425 um gave the shortest slower edge.

## 2. Delays

The delays from the bench of section 3 are listed in the table below. A rise delay is the one in which Y rises.

| Corner | Rise (ns) | Fall (ns) | Rise/fall |
|---|---|---|---|
| ss_n40C_0v45 | 3256 | 3240 | 1.005 |
| tt_027C_0v50 | 11.79 | 9.350 | 1.261 |

The sizing corner is ss_n40C_0v45, where the rise is 0.5% slower than the fall. At tt_027C_0v50 the nfet gains more than the pfet, so the fall is the faster edge there.

## 3. Bench

The bench `cells/seam_inv_1/sizing.sp` drives A with an ideal linear ramp and loads Y with one more seam_inv_1 (a fanout of one). Delays are taken from 50% of VDD on A to 50% of VDD on Y. VGND and VNB are at 0 V, and VPWR and VPB are at VDD. The conditions at each corner are listed in the table below.

| Corner | Models | Temperature | VDD | Ramp, 0 to 100% | Ramp / slower delay |
|---|---|---|---|---|---|
| ss_n40C_0v45 | `combined`, section ss | -40 C | 0.45 V | 400 ns | 12% |
| tt_027C_0v50 | `combined`, section tt | 27 C | 0.50 V | 1.5 ns | 13% |

The schematic carries no diffusion areas or perimeters, so the drain junction capacitance is missing from these figures. Delays on the extracted netlist will be longer.

## 4. Reproduction

The figures were produced from the project root with the command below, which runs both cells. It writes one deck per cell and corner with the model path filled in, runs `ngspice -b` on it with one thread in `build/sizing/<cell>/<corner>/`, and stops with an error if a measure is missing or not a positive number. Naming the cell (`python3 cells/run_sizing.py seam_inv_1`) runs this bench alone.

```
python3 cells/run_sizing.py
```

The committed bench holds the values of ss_n40C_0v45 and can also be run by hand with `ngspice -b cells/seam_inv_1/sizing.sp`, since ngspice expands `$PDK_ROOT` in the `.lib` line.
