# seam characterisation

## 1. Method

The characteriser (`make lib`, which runs `python -m seam.characterise --out build/lib`) writes one
Liberty file per corner from the netlists that `signoff extract` writes to `build/extracted/`. Each
corner runs in its own process with one libngspice session, and the two corners run side by side.
A session loads a reduced model deck, built from `libs.tech/combined` at run time with only the
corner's parameters and the subcircuits of nfet_01v8_lvt and pfet_01v8, and then sources one deck
per cell after `remcirc`. Every point of a table is set with `alterparam` and `reset` and run with
`tran`, and the vectors are read back through ctypes. The session takes the `[spice]` options of
`signoff/seam.toml` and the kit's HSPICE compatibility mode (`ngbehavior=hsa`), as signoff does.

The definitions that the Liberty files state in their headers are given in the table below.

| Figure | Definition |
|---|---|
| Delay | 50% of VDD on the input to 50% of VDD on the output |
| Slew | 20% to 80% of VDD, driven by a straight ramp of slew / 0.6 from rail to rail |
| Side state | each delay is that of the slowest side state its `when` allows, point by point |
| Pin capacitance | input charge over the swing, the larger over side states, at the middle table point |
| Internal energy | supply energy of an edge less leakage over the window, less C_load VDD^2 where the supply charges the load |
| Leakage | operating point of every input state, read where the current returns to VGND and VNB |

The index values of each corner come from the reference cell seam_inv_1 in a first pass. Loads are
its input capacitance times fanouts of 0.5, 1.5, 4, 10 and 24, and slews run geometrically from half
its output slew at the lightest load to its output slew at the heaviest. Where an inner point of a
delay or slew row lies more than 10% off the line through its neighbours, the two midpoints beside
it are added once, so a table can hold more than five points on an axis.

## 2. Run time

The figures below come from one run of
`OMP_NUM_THREADS=1 taskset -c 0,1 .venv/bin/python -m seam.characterise --out build/lib_timing`,
with both corners side by side on two cores. The index pass, the delay tables and the leakage
operating points of seam_inv_1, seam_nand2_1 and seam_mux2_1 are all counted. The pin capacitances
come from the runs at the middle table point.

| Corner | Transients | Time (s) | Time per transient (s) | Tables (slew x load) |
|---|---|---|---|---|
| tt_027C_0v50 | 324 | 51.2 | 0.158 | inv_1 8 x 9, nand2_1 7 x 7 for A and B, mux2_1 5 x 5 for A0, A1 and S in each sense |
| ss_n40C_0v45 | 316 | 56.4 | 0.178 | inv_1 8 x 8, nand2_1 7 x 7 for A and B, mux2_1 5 x 5 for A0, A1 and S in each sense |

The wall time of the run was 57.0 s. A run of seam_mux2_1 alone
(`... --out build/lib_timing_mux seam_mux2_1`) took 154 transients in 43.9 s at tt_027C_0v50 and
45.5 s at ss_n40C_0v45, about 0.30 s a transient against 0.087 s for the two smaller cells.

ngspice keeps the plot of every run in a session, and a session slows as they pile up, which the
flop study found first (seam scan flop latch study, section 2.1). The characteriser now destroys the
earlier plots before each transient. The same run without that took 71.0 s, with 67.0 s at
tt_027C_0v50 and 70.3 s at ss_n40C_0v45, and wrote the same Liberty files byte for byte.

## 3. Projection to the whole library

The plan allows 15 minutes for 12 cells at both corners (seam-slice architecture, section 10).
The projection below counts transients per corner, and the corners run side by side, so the wall
time is that of the slower corner.

The flop transients are costed with `studies/budget/flop_proxy.py`, a master-slave D flop of eight
seam_nand2_1 and one seam_inv_1 (34 transistors) clocked twice at each corner. It was run as
`OMP_NUM_THREADS=1 taskset -c 0 .venv/bin/python studies/budget/flop_proxy.py CORNER` with the
largest time step at a twentieth of the slew, as the characteriser sets it, and again with
`--step run`, where the largest step is a thousandth of the run. Its figures are given in the table
below.

| Corner | Largest step a twentieth of the slew (s) | Largest step a thousandth of the run (s) |
|---|---|---|
| tt_027C_0v50 | 1.127 | 0.234 |
| ss_n40C_0v45 | 1.196 | 0.235 |

The counts per corner are given in the table below. A combinational arc and side state of a small
cell took 57 transients in an earlier run of seam_inv_1 and seam_nand2_1 (174 transients less the
three of the index pass, over three). The 13 constrained pins are those of the five flops (1 + 2 + 3 + 3 + 4). Each pin has
setup and hold for both data edges at the four points of a 2 x 2 table and two side states, which is
32 searches, and a search of one reference run, two bracket runs and eight halvings takes 11
transients. The clock-to-Q side states are an assumption until the flops exist, from one for dff_1
to four for sedff_1, twelve in all.

| Part | Arithmetic | Transients | Cost each (s) | Time (min) |
|---|---|---|---|---|
| Combinational arcs, 3 cells drawn | measured in section 2 at ss_n40C_0v45 | 316 | 0.178 | 0.9 |
| Combinational arcs, 4 cells to come | 4 arc and side-state groups of inv_4, buf_2 and nor2_1 x 57 | 228 | 0.087 | 0.3 |
| Clock-to-Q, 5 flops | 12 side states x 57 | 684 | 1.16 | 13.2 |
| Constraints, 13 pins | 13 x 32 searches x 11 | 4,576 | 1.16 | 88.5 |
| Total | | 5,804 | | 103.0 |

The projection misses the 15-minute budget by about 88 minutes, almost all of it in the constraint
searches. The flop characterisation of the next issues has to close it on seam_sdff_1 before the
other flops are drawn. The measures below are those of the plan, with the saving each would give
if it holds on the real flop.

| Measure | Effect on the projection |
|---|---|
| Largest step a thousandth of the run, once its accuracy is shown against a fine step | 1.16 s to 0.235 s a transient |
| One clock edge per constraint run, the window taken from clock-to-Q | about half the run length |
| Bracket from the neighbouring table point's result | 11 to about 5 transients a search |
| Rise and fall data edges tested in one run of two clock edges | half the constraint runs |

Together these bring the constraint searches to about 416 x 5 / 2 = 1,040 transients, or 4.1
minutes at 0.235 s, and the clock-to-Q tables to 2.7 minutes, for about 8 minutes a corner.

## 4. Figures that differ from signoff

At ss_n40C_0v45 the nand2_1 leaks 1.72e-17 A with both inputs low, the drain current of its off
nfet stack. signoff's operating point gives the VPB source 1.39e-17 A (2^-56 A) that no other
branch returns, so its figure for that state is about twice the Liberty's. The row stays open in
`signoff/pending` with a reason starting with 'tool:', and `tests/test_characterisation_built.py`
holds the Liberty figure to the device current.

When the cells drew nfet_01v8_lvt at exactly 0.18 um, the edge between two model bins, the kit's
compatibility mode (`ngbehavior=hsa`) put them in the upper bin and its absence in the lower one. At
ss the fall delays without the mode were then 8% to 17% and the fall slews up to 37% longer than
signoff's. The mode is set in the characteriser's session and, through the kit's spinit copied as
`.spiceinit`, in every batch run of the project. The cells now draw every size at 3 nm or more from
a shared bin edge (the seam device study, sections 6 and 8), and the ring of the chosen inverter
gives the same figures with and without the mode.
