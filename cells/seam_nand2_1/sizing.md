# seam_nand2_1 sizing

## 1. Devices

seam_nand2_1 is a two-input NAND of drive strength 1. Two nfet_01v8_lvt in series pull Y down, with A on the nfet next to Y and B on the nfet next to VGND, and two pfet_01v8 in parallel pull it up. The devices are given in the table below.

| Device | Model | Gate | Drain | Source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | A | Y | stack | 0.52 | 0.17 |
| XN1 | sky130_fd_pr__nfet_01v8_lvt | B | stack | VGND | 0.52 | 0.17 |
| XP0 | sky130_fd_pr__pfet_01v8 | A | Y | VPWR | 0.46 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | B | Y | VPWR | 0.46 | 0.15 |

The lengths are those of `tech/devices.toml`, 0.17 um for the nfet_01v8_lvt and 0.15 um for the pfet_01v8. The series pull-down is the weak path, so both nfets are at 0.52 um, the widest that keeps the nsdm band of the row at the kit's height. A wider nfet pushes nsdm to within 0.38 um of the nsdm over a kit tap's n-tap and breaks nsdm.1 at the junction. No size lies within 3 nm of an edge that two model bins share (`python -m seam.spice.bins`).

The pfet width was chosen at ss_n40C_0v45 as the one with the shortest slower edge. Both pfets were run together through the bench of section 3 at each width in the table below, with the nfets as drawn. A wider pfet speeds the rise but adds capacitance on Y and on the input of the next cell, which slows the fall.

| Pfet W (um) | 0.42 | 0.44 | 0.45 | 0.46 | 0.47 | 0.48 | 0.50 | 0.52 |
|---|---|---|---|---|---|---|---|---|
| Slower rise (ns) | 6245 | 5504 | 5224 | 4989 | 4790 | 4621 | 4352 | 4154 |
| Slower fall (ns) | 5006 | 5114 | 5167 | 5221 | 5275 | 5328 | 5434 | 5541 |

At 0.46 um the slower edge is 5221 ns, the shortest of the table. The cell was drawn with 0.48 um pfets while its nfets were 0.18 um long. With the nfets at 0.17 um that width makes the fall the slower edge at 5328 ns, 2.0% longer than at 0.46 um, so the pfets were narrowed to 0.46 um.

## 2. Delays

The delays for each switching input are listed in the table below. A rise delay is the one in which Y rises.

| Corner | Switching input | Other input | Rise (ns) | Fall (ns) |
|---|---|---|---|---|
| ss_n40C_0v45 | A | B at VDD | 4393 | 5221 |
| ss_n40C_0v45 | B | A at VDD | 4989 | 5182 |
| tt_027C_0v50 | A | B at VDD | 17.68 | 16.90 |
| tt_027C_0v50 | B | A at VDD | 21.35 | 18.33 |

The slower delay of each edge gives the ratio in the table below.

| Corner | Rise (ns) | Fall (ns) | Rise/fall |
|---|---|---|---|
| ss_n40C_0v45 | 4989 (B) | 5221 (A) | 0.956 |
| tt_027C_0v50 | 21.35 (B) | 18.33 (B) | 1.165 |

The sizing corner is ss_n40C_0v45, where the slower fall is 4.6% longer than the slower rise. Switching B gives the slower rise at both corners. The slower fall is switching A at ss_n40C_0v45, by 0.7%, and switching B at tt_027C_0v50.

No size lies at a model bin edge, so the figures do not depend on the simulator's compatibility mode. The bench at ss_n40C_0v45, rendered as `cells/run_sizing.py` renders it and run from a folder without the kit's `spinit`, gave the four delays of the table above to every printed digit.

## 3. Bench

The bench `cells/seam_nand2_1/sizing.sp` holds two copies of the cell driven by the same ideal linear ramp. One switches A with B held at VDD and the other switches B with A held at VDD. Each output is loaded with one more seam_nand2_1 through its A input, with the load's B input at VDD (a fanout of one). Delays are taken from 50% of VDD on the input to 50% of VDD on Y. VGND and VNB are at 0 V, and VPWR and VPB are at VDD. Each run folder holds a copy of the kit's `$PDK_ROOT/sky130A/libs.tech/combined/spinit` as `.spiceinit`, as the kit asks, and signoff runs ngspice under the same `ngbehavior=hsa`. The conditions at each corner are listed in the table below.

| Corner | Models | Temperature | VDD | Ramp, 0 to 100% | Ramp / slowest delay |
|---|---|---|---|---|---|
| ss_n40C_0v45 | `combined`, section ss | -40 C | 0.45 V | 400 ns | 8% |
| tt_027C_0v50 | `combined`, section tt | 27 C | 0.50 V | 1.5 ns | 7% |

The schematic carries no diffusion areas or perimeters, so the drain junction capacitance is missing from these figures. Delays on the extracted netlist will be longer.

## 4. Reproduction

The delays of section 2 were produced from the project root with the command below, which runs all three cells. It writes one deck per cell and corner with the model path filled in, copies the kit's `spinit` beside it as `.spiceinit`, runs `ngspice -b` on it with one thread in `build/sizing/<cell>/<corner>/`, and stops with an error if a measure is missing or not a positive number. Naming the cell (`cells/run_sizing.py seam_nand2_1`) runs this bench alone.

```
OMP_NUM_THREADS=1 .venv/bin/python cells/run_sizing.py
```

The widths of section 1 came from the same bench, rendered at ss_n40C_0v45 as `cells/run_sizing.py` renders it, with its include pointed at a copy of the schematic whose XP0 and XP1 lines carry the width. The script that ran the widths side by side is not kept in the repository. The committed bench holds the values of ss_n40C_0v45, so the commands below, run in an empty folder with PROJECT standing for the project's root, give the point at 0.48 um.

```
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
cp PROJECT/cells/seam_nand2_1/sizing.sp .
sed 's/^\(XP[01] .* w=\)0.46 /\10.48 /' PROJECT/cells/seam_nand2_1/seam_nand2_1.cdl > seam_nand2_1.cdl
OMP_NUM_THREADS=1 ngspice -b sizing.sp
```
