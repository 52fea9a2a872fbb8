# seam_nand2_1 sizing

## 1. Devices

seam_nand2_1 is a two-input NAND of drive strength 1. Two nfet_01v8_lvt in series pull Y down, with A on the nfet next to Y and B on the nfet next to VGND, and two pfet_01v8 in parallel pull it up. The widths are given in the table below.

| Device | Model | Gate | Drain | Source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | A | Y | stack | 0.52 | 0.18 |
| XN1 | sky130_fd_pr__nfet_01v8_lvt | B | stack | VGND | 0.52 | 0.18 |
| XP0 | sky130_fd_pr__pfet_01v8 | A | Y | VPWR | 0.48 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | B | Y | VPWR | 0.48 | 0.15 |

The lengths are those that the device study chose and wrote into `tech/devices.toml`, 0.18 um for the nfet_01v8_lvt and 0.15 um for the pfet_01v8. The series pull-down is the weak path, so both nfets are at 0.52 um, the widest that keeps the nsdm band of the row at the kit's height. A wider nfet pushes nsdm to within 0.38 um of the nsdm over a kit tap's n-tap and breaks nsdm.1 at the junction. The nfet_01v8_lvt gains current with length at the slow corner, so the stack is stronger at 0.18 um than it was at 0.15 um, and the pfets are widened from 0.42 um to 0.48 um. This brings the slower rise and the slower fall within 1% of each other at ss_n40C_0v45. A wider pfet speeds the rise but adds capacitance on Y and on the input of the next cell, which slows the fall. Pfet widths from 0.42 um to 0.60 um were run through the same bench with a copy of the schematic, and 0.48 um gave the shortest slower edge.

## 2. Delays

The delays for each switching input are listed in the table below. A rise delay is the one in which Y rises.

| Corner | Switching input | Other input | Rise (ns) | Fall (ns) |
|---|---|---|---|---|
| ss_n40C_0v45 | A | B at VDD | 4123 | 4636 |
| ss_n40C_0v45 | B | A at VDD | 4675 | 4627 |
| tt_027C_0v50 | A | B at VDD | 17.14 | 16.59 |
| tt_027C_0v50 | B | A at VDD | 20.66 | 18.00 |

The slower delay of each edge gives the ratio in the table below.

| Corner | Rise (ns) | Fall (ns) | Rise/fall |
|---|---|---|---|
| ss_n40C_0v45 | 4675 (B) | 4636 (A) | 1.009 |
| tt_027C_0v50 | 20.66 (B) | 18.00 (B) | 1.148 |

The sizing corner is ss_n40C_0v45, where the slower rise is 1% slower than the slower fall. At tt_027C_0v50 the nfets gain more than the pfets, so the fall is the faster edge there.

## 3. Bench

The bench `cells/seam_nand2_1/sizing.sp` holds two copies of the cell driven by the same ideal linear ramp. One switches A with B held at VDD and the other switches B with A held at VDD. Each output is loaded with one more seam_nand2_1 through its A input, with the load's B input at VDD (a fanout of one). Delays are taken from 50% of VDD on the input to 50% of VDD on Y. VGND and VNB are at 0 V, and VPWR and VPB are at VDD. The conditions at each corner are listed in the table below.

| Corner | Models | Temperature | VDD | Ramp, 0 to 100% | Ramp / slowest delay |
|---|---|---|---|---|---|
| ss_n40C_0v45 | `combined`, section ss | -40 C | 0.45 V | 400 ns | 9% |
| tt_027C_0v50 | `combined`, section tt | 27 C | 0.50 V | 1.5 ns | 7% |

The schematic carries no diffusion areas or perimeters, so the drain junction capacitance is missing from these figures. Delays on the extracted netlist will be longer.

## 4. Reproduction

The figures were produced from the project root with the command below, which runs both cells. It writes one deck per cell and corner with the model path filled in, runs `ngspice -b` on it with one thread in `build/sizing/<cell>/<corner>/`, and stops with an error if a measure is missing or not a positive number. Naming the cell (`python3 cells/run_sizing.py seam_nand2_1`) runs this bench alone.

```
python3 cells/run_sizing.py
```

The committed bench holds the values of ss_n40C_0v45 and can also be run by hand with `ngspice -b cells/seam_nand2_1/sizing.sp`, since ngspice expands `$PDK_ROOT` in the `.lib` line.
