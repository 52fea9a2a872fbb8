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

### 2.1 The flop's time step

A flop run holds several clock periods, and its largest time step is a five-hundredth of the
clock's high time. It used to be a twentieth of the input ramp as well, which at the lightest slew
put tens of thousands of steps into each run. ngspice places a time point on every corner of the
piecewise-linear and pulse sources, so a ramp is followed exactly with the longer step, and the
truncation error control sets the steps along the output's edges. Two runs of
`OMP_NUM_THREADS=1 taskset -c N .venv/bin/python -m seam.characterise --corner CORNER --out DIR
seam_sdff_1` per corner, one with each rule and each on its own core beside other runs, gave the
figures in the table below. Both made 128 transients for the flop.

| Corner | Ramp-limited step (s) | High-time step (s) | Largest table difference |
|---|---|---|---|
| tt_027C_0v50 | 380.2 | 175.0 | 0.28%, fall_transition |
| ss_n40C_0v45 | 316.0 | 187.4 | 0.16%, rise_transition |

The pin capacitances agreed to every digit and the leakage states within 0.01%, and the energy
tables moved by 0.04% at most. The characteriser now uses the longer step for every flop run. A
whole characterisation with it
(`OMP_NUM_THREADS=1 taskset -c 2,3 .venv/bin/python -m seam.characterise --out build/lib`, beside
other runs) took 325 s of wall time, with 472 transients in 323.8 s at tt_027C_0v50 and 462 in
315.2 s at ss_n40C_0v45. The flop took 235.8 s and 254.0 s of that.

## 3. Projection to the whole library

The plan allows 15 minutes for 12 cells at both corners (seam-slice architecture, section 10).
The projection counts transients per corner, and the corners run side by side, so the wall time
is that of the slower corner.

### 3.1 Setup and hold searches on seam_sdff_1

The characteriser holds the setup and hold search of the flop (`Sequential.constraint_search`),
which `make lib` does not run yet. A run has two rising clock edges. The first stores the level
that the second must replace, and the constrained pin moves the offset before the second edge for
setup, or holds the level to be captured until the offset after it for hold. The search is the
bisection of finding R5: Q must end right with clock-to-Q no more than 10% above its value at the
long offset, and the bracket closes to 1% of the value or the corner's floor. Each pin is searched
in every side state in which it decides the stored value, which for SCE are both data pairs and
for D and SCD both levels of the other data pin.

`studies/budget/constraints.py` runs every search of the drawn flop, 3 pins by 2 side states by
setup and hold by both data edges, at three table points of the corner's least load. The first
point takes the least clock and data slews. The second moves the data slew and the third the
clock slew to the greatest, and each of their searches starts from the first point's value with a
bracket of eight resolutions either side of it, as the neighbouring points of a table would. It
was run as
`OMP_NUM_THREADS=1 taskset -c N .venv/bin/python studies/budget/constraints.py CORNER --out DIR`,
one corner on each of two cores beside other runs, and gave the figures in the table below.

| Corner | Point (clock slew, data slew) | Searches | Transients | Transients a search | Time (s) |
|---|---|---|---|---|---|
| tt_027C_0v50 | 5.3 ns, 5.3 ns | 24 | 316 | 11 to 16 | 240.3 |
| tt_027C_0v50 | 5.3 ns, 430 ns, from the first | 24 | 257 | 10 to 13 | 211.6 |
| tt_027C_0v50 | 430 ns, 5.3 ns, from the first | 24 | 338 | 12 to 18 | 258.0 |
| ss_n40C_0v45 | 2.3 us, 2.3 us | 24 | 319 | 11 to 16 | 245.6 |
| ss_n40C_0v45 | 2.3 us, 100 us, from the first | 24 | 265 | 10 to 13 | 202.3 |
| ss_n40C_0v45 | 100 us, 2.3 us, from the first | 24 | 324 | 12 to 16 | 249.4 |

A start from the neighbouring point saves little. Between the least and greatest slews a value
moves by a median of about twice its size, so the bracket about the first point's value rarely
holds it and the search widens from there. The data-slew neighbour took 17% to 19% fewer
transients than the first point, and the clock-slew neighbour 2% to 7% more.

The largest value over the two side states of each pin and edge, from the same runs, is given in
the table below, at the first point. For SCE the two data pairs differ most. Its rising setup at tt_027C_0v50 is
315.4 ns with D high and SCD low against 215.6 ns with the pair the other way round, and its
rising hold at ss_n40C_0v45 is 15.78 us with D low and SCD high against -22.55 us. A search fixed
to one data pair would store the smaller value for both (second review, case 1).

| Pin | Setup rise | Setup fall | Hold rise | Hold fall |
|---|---|---|---|---|
| D at tt_027C_0v50 | 222.5 ns | 270.8 ns | -14.8 ns | -30.9 ns |
| SCD at tt_027C_0v50 | 219.8 ns | 270.8 ns | -14.6 ns | -31.2 ns |
| SCE at tt_027C_0v50 | 315.4 ns | 293.5 ns | -16.5 ns | -44.1 ns |
| D at ss_n40C_0v45 | 69.29 us | 66.47 us | 16.18 us | -3.47 us |
| SCD at ss_n40C_0v45 | 68.52 us | 66.89 us | 16.18 us | -3.61 us |
| SCE at ss_n40C_0v45 | 82.79 us | 86.32 us | 15.78 us | -3.28 us |

### 3.2 Projection

The counts per corner are given in the table below, at ss_n40C_0v45. The 13 constrained pins are
those of the five flops (1 + 2 + 3 + 3 + 4), each with two side states, setup and hold and both
data edges at the four points of a 2 x 2 table, which is 32 searches a pin. The clock-to-Q tables,
pin capacitances and leakage of a flop are costed at what seam_sdff_1 took in the whole
characterisation of section 2.1.

| Part | Arithmetic | Time (min) |
|---|---|---|
| Combinational cells, 3 drawn | measured in section 2.1 at ss_n40C_0v45, 61 s | 1.0 |
| Combinational cells, 4 to come | inv_4, buf_2 and nor2_1 as inv_1 and nand2_1, conb_1 without arcs | 0.5 |
| Clock-to-Q, capacitance and leakage, 5 flops | 5 x 254.0 s | 21.2 |
| Constraints, 13 pins | 13 x 32 searches x 9.7 s | 67.1 |
| Total | | 89.8 |

The time a search is the mean of the three points at ss_n40C_0v45, 697.3 s for 72 searches. The
projection misses the 15-minute budget by about 75 minutes a corner. The constraint searches are
three quarters of it, and the clock-to-Q part alone is over the budget. The measures below are
those of the plan that are not built yet, with the saving each would give if it holds on the flop.

| Measure | Effect on the projection |
|---|---|
| Rise and fall data edges tested in one run of three clock edges | half the constraint runs, each a third longer |
| A lead of three times the expected setup, taken from clock-to-Q, instead of the corner's fixed long setup | about a third of each run |
| Clock-to-Q tables of 3 x 3 points for the flops | about a third of the clock-to-Q runs |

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
