# seam_inv_1 sizing

## 1. Devices

seam_inv_1 is an inverter of drive strength 1 with one nfet_01v8_lvt and one pfet_01v8, each of a single finger. Its devices are given in the table below.

| Device | Model | Gate | W (um) | L (um) |
|---|---|---|---|---|
| XN0 | sky130_fd_pr__nfet_01v8_lvt | A | 0.42 | 0.17 |
| XP0 | sky130_fd_pr__pfet_01v8 | A | 0.52 | 0.15 |

These are the sizes of the drive-1 inverter that the device study chose from its five-stage ring of inverters at both corners (the seam device study, section 8) and wrote into `tech/devices.toml`, drawn exactly. The nfet is at the model's least width of 0.42 um. The nfet length of 0.17 um lies 10 nm below the nfet_01v8_lvt length edge at 0.18 um that two model bins share, and the pfet width of 0.52 um lies 30 nm below the pfet_01v8 width edge at 0.55 um. `python -m seam.spice.bins` finds no size of the schematic or of the extracted netlist within 3 nm of a shared edge.

## 2. Delays

The delays from the bench of section 3 are listed in the table below. A rise delay is the one in which Y rises.

| Corner | Rise (ns) | Fall (ns) | Rise/fall |
|---|---|---|---|
| ss_n40C_0v45 | 2918 | 2473 | 1.180 |
| tt_027C_0v50 | 12.68 | 6.671 | 1.901 |

The sizing corner is ss_n40C_0v45, where the rise is 18% slower than the fall. The rise is the slower edge at both corners, and at tt_027C_0v50 it is 1.90 times the fall.

No size lies at a model bin edge, so the figures do not depend on the simulator's compatibility mode. The bench at ss_n40C_0v45, rendered as `cells/run_sizing.py` renders it and run from a folder without the kit's `spinit`, gave a rise of 2917.8 ns and a fall of 2472.9 ns, the same to every printed digit as the run with it.

## 3. Bench

The bench `cells/seam_inv_1/sizing.sp` drives A with an ideal linear ramp and loads Y with one more seam_inv_1 (a fanout of one). Delays are taken from 50% of VDD on A to 50% of VDD on Y. VGND and VNB are at 0 V, and VPWR and VPB are at VDD. Each run folder holds a copy of the kit's `$PDK_ROOT/sky130A/libs.tech/combined/spinit` as `.spiceinit`, as the kit asks, and signoff runs ngspice under the same `ngbehavior=hsa`. The conditions at each corner are listed in the table below.

| Corner | Models | Temperature | VDD | Ramp, 0 to 100% | Ramp / slower delay |
|---|---|---|---|---|---|
| ss_n40C_0v45 | `combined`, section ss | -40 C | 0.45 V | 400 ns | 14% |
| tt_027C_0v50 | `combined`, section tt | 27 C | 0.50 V | 1.5 ns | 12% |

The schematic carries no diffusion areas or perimeters, so the drain junction capacitance is missing from these figures. Delays on the extracted netlist will be longer.

## 4. Reproduction

The figures were produced from the project root with the command below, which runs all three cells. It writes one deck per cell and corner with the model path filled in, copies the kit's `spinit` beside it as `.spiceinit`, runs `ngspice -b` on it with one thread in `build/sizing/<cell>/<corner>/`, and stops with an error if a measure is missing or not a positive number. Naming the cell (`cells/run_sizing.py seam_inv_1`) runs this bench alone.

```
OMP_NUM_THREADS=1 .venv/bin/python cells/run_sizing.py
```

The committed bench holds the values of ss_n40C_0v45 and can also be run by hand with `ngspice -b` on `cells/seam_inv_1/sizing.sp`, since ngspice expands `$PDK_ROOT` in the `.lib` line. ngspice reads `.spiceinit` from the folder it runs in, and the run by hand gives the figures above from a folder with or without the kit's `spinit` under that name.
