# seam characterisation

## 1. Method

The characteriser (`make lib`, which runs `python -m seam.characterise --out build/lib`) writes one
Liberty file per corner from the netlists that `signoff extract` writes to `build/extracted/`. Each
corner runs in its own process with one libngspice session, and the two corners run side by side.
A session loads a reduced model deck, built from `libs.tech/combined` at run time with only the
corner's parameters and the subcircuits of nfet_01v8_lvt and pfet_01v8, and then sources one deck
per cell after `remcirc`. A point of a logic cell's table is set with `alterparam` and `reset`; a
flop run whose stored value a clock edge sets has its sources and loads set with `alter` and needs
no reset. Every point is run with `tran`, and the vectors are read back through ctypes. The session
takes the `[spice]` options of `signoff/seam.toml` and the kit's HSPICE compatibility mode
(`ngbehavior=hsa`), as signoff does.

The definitions that the Liberty files state in their headers are given in the table below.

| Figure | Definition |
|---|---|
| Delay | 50% of VDD on the input to 50% of VDD on the output |
| Slew | 20% to 80% of VDD, driven by a straight ramp of slew / 0.6 from rail to rail |
| Side state | each delay is that of the slowest side state its `when` allows, point by point |
| Setup, hold | least offset, 50% to 50%, at which Q ends right with a clock-to-Q no more than 10% above its long-offset value, stored with no margin, the largest over every side state in which the pin decides the next state |
| Pin capacitance | input charge over the swing, the larger over side states, at the middle table point |
| Internal energy | supply energy of an edge less leakage over the window, less C_load VDD^2 where the supply charges the load |
| Leakage | operating point of every input state, read where the current returns to VGND and VNB |

The index values of each corner come from the reference cell seam_inv_1 in a first pass. Loads are
its input capacitance times fanouts of 0.5, 1.5, 4, 10 and 24, and slews run geometrically from half
its output slew at the lightest load to its output slew at the heaviest. Where an inner point of a
logic cell's delay or slew row lies more than 10% off the line through its neighbours, the two
midpoints beside it are added once. A flop's clock-to-Q tables take every other point of the grid,
3 x 3, and its setup and hold tables are 2 x 2, clock slew by data slew, at the least and greatest
slews and the least load.

## 2. Flop runs

### 2.1 Bounded time steps

A flop run holds two to four clock periods, and most of its time is quiet. The session registers
libngspice's step callback and bounds the step only in spans around each clock and data edge, where
the flop moves, and leaves it to ngspice in between (`Session.bound_steps`). Each span opens ten of
its steps early, because a span entered from a free step on a source's corner gave a clock edge's
charge 1.1% low at tt_027C_0v50. Two faults of libngspice under the callback had to be worked
round. A step that passes the final time by a rounding error is moved to end 1.1 least steps short
of it, and the run then stops with "timestep too small", so the last step is aimed two units of the
last place short of the final time. A bounded step that ends on or just short of a source's corner
left ngspice a step of about 1e-14 s that could not converge, so the last two steps before a known
corner share the span. `tests/test_session.py` holds both and the span rules.

A clock-to-Q run keeps its step at a five-hundredth of the first guess of the clock's high time.
Once a run at a slew has settled, the later ones at that slew take a high time of 1.6 times the
output's settling time, carried to their load by the reference inverter's slope, so that the
bounded spans shrink and the step does not. Against the earlier runs with the whole high time
bounded, the flop's delay and slew tables moved by less than 0.001% and its energy tables by 0.5%
at most (tt_027C_0v50, fall_energy at the least slew and middle load).

A constraint run takes its step from the settling time S of the clock-to-Q tables at the point's
clock slew, the time from the clock's mid-swing to a settled Q: S/150 for setup and S/200 for hold.
A hold run's lead and the first capture, which only stores the old value, take steps three and six
times longer. The step stays bounded from a hold run's first data edge to the end, because a free
step in the lead moved a hold at tt_027C_0v50 by three resolutions, and at ss_n40C_0v45 a hold's
push-out can rise by as little as 0.02% a nanosecond. A hold's long offset starts the data's return only after Q
has settled (S plus the data ramp), since at the greatest slews of tt_027C_0v50 an earlier return
moved the long-offset clock-to-Q by 0.46%.

### 2.2 Accuracy against one fine step

`studies/budget/constraints.py` runs every search of seam_sdff_1, 3 pins by 2 side states by setup
and hold by both data edges at the four table points, once with the characteriser's bounded steps
and once with one step of S/300 throughout, on the same timeline, from the clock-to-Q tables that
`make lib` wrote. It was run as `OMP_NUM_THREADS=1 taskset -c N .venv/bin/python
studies/budget/constraints.py CORNER METHOD --out DIR` for each corner and method, each on a core
of its own beside the other three, and compared with its `compare` method. The results are given in
the table below.

| Corner | Searches within one resolution | Largest difference | Transients, bounded | Transients, uniform |
|---|---|---|---|---|
| tt_027C_0v50 | 95 of 96 | SCE setup rise at clock slew 430 ns, data slew 5.3 ns: 6.751 against 7.211 ns, 6.4 resolutions | 1046 in 261.3 s | 1052 in 918.5 s |
| ss_n40C_0v45 | 93 of 96 | SCE hold fall at the greatest slews: -6.25 against -2.80 ns, 69 resolutions of the 50 ps floor | 1121 in 265.4 s | 1118 in 868.2 s |

The other two misses at ss_n40C_0v45 are setups at the greatest clock slew and the least data slew,
SCE setup rise at 7.681 against 7.779 us (1.25 resolutions) and SCD setup fall at -10.54 against
-10.42 us (1.18 resolutions). The misses are values small against the run's own time scale, where
a resolution of 1% asks for a step far below the bounded one, and none of them is the largest over
its side states. All 48 entries of each corner's tables, the largest over side states as `make lib`
stored them, lie within one resolution of the uniform runs' largest; the greatest difference is
0.85 resolutions (D hold rise at tt_027C_0v50, the first point). The single searches that miss are
listed in `signoff/pending` (`view:constraint_fine_step_agreement`).

`tests/test_constraint_built.py` takes the stored D setup rise and D hold rise at ss_n40C_0v45 and
the first table point, and sweeps the data arrival over four offsets from 1.5 resolutions below the
stored value to one above it, each a transient of a batch deck of its own with a step of a tenth of
the least ramp throughout. The 10% edge of the sweep must lie within one resolution of the stored
value. In a run of `pytest -m built tests/test_constraint_built.py -s` on the committed tables the
sweep put the edge of the setup at 69.016 us against the stored 69.395 us (a resolution of
0.694 us) and of the hold at 16.117 us against 16.155 us (0.162 us). signoff's arcs check runs
every setup and hold at the first table point again and passes each at both corners.

## 3. Setup and hold

### 3.1 Search

A constraint run has two rising clock edges. The first stores the level that the second must
replace, and the constrained pin moves the offset before the second edge for setup, or holds the
captured level until the offset after it for hold. The search (`seam/characterise/constraint.py`)
runs the long offset for the reference clock-to-Q and then brackets the edge. Where both ends of
the bracket carry a push-out, one each side of 10%, it takes the root of the straight line through
them; otherwise it extrapolates the logarithm of the push-out from the two passing runs of least
offset, and it bisects where it can draw no line. A root within a resolution of an end is stepped
past by half a resolution, so that the next run can close the bracket. The bracket closes to 1% of
the value or the corner's floor (2 ps at tt_027C_0v50, 50 ps at ss_n40C_0v45).

At the first table point of a pin the search starts from the same point of the pin before it; at
the second and third from the first point moved by what the data slew and the clock slew moved the
pin's last table of the same kind; and at the last from the sum of its neighbours' moves. Each such
search starts 0.03 S either side of the predicted value and widens an end that does not hold.

At each point one side state is searched, and every other is run once at the largest value so far,
judged against its own long-offset clock-to-Q, which setups and holds that capture the same level
share. A state that fails there is searched from that value up. The first point searches the first
side state, and each later point the side state that was largest at the first.

### 3.2 Values

The setup and hold of seam_sdff_1 at the first table point (least clock and data slews, least load)
are given in the table below, from the committed Liberty files. Each is the largest over its side
states; for SCE those are both data pairs.

| Pin | Setup rise | Setup fall | Hold rise | Hold fall |
|---|---|---|---|---|
| D at tt_027C_0v50 | 221.14 ns | 270.46 ns | -14.88 ns | -30.79 ns |
| SCD at tt_027C_0v50 | 220.21 ns | 270.88 ns | -14.63 ns | -30.94 ns |
| SCE at tt_027C_0v50 | 316.36 ns | 291.89 ns | -16.49 ns | -44.19 ns |
| D at ss_n40C_0v45 | 69.40 us | 66.71 us | 16.16 us | -3.41 us |
| SCD at ss_n40C_0v45 | 68.74 us | 66.89 us | 16.19 us | -3.56 us |
| SCE at ss_n40C_0v45 | 83.04 us | 86.09 us | 15.74 us | -3.19 us |

For SCE the two data pairs differ most. In the bounded runs of section 2.2 its setup rise at
tt_027C_0v50 is 316.5 ns with D high and SCD low against 214.5 ns with the pair the other way
round, and its hold rise at ss_n40C_0v45 is 15.71 us with D low and SCD high against -22.54 us.

The clock-to-Q at the same point is 223.8 ns rising and 324.9 ns falling at tt_027C_0v50, and
76.18 us and 108.40 us at ss_n40C_0v45. The CLK pin capacitance is 1.377 fF and 1.293 fF.

## 4. Run time and projection

### 4.1 The drawn library

The figures in the table below come from one `make lib` on a clean `build/lib`, run as
`OMP_NUM_THREADS=1 taskset -c 0,1 make lib` with nothing else on the machine, both corners side by
side. The wall time was 254 s.

| Part | tt_027C_0v50 transients | tt_027C_0v50 time (s) | ss_n40C_0v45 transients | ss_n40C_0v45 time (s) |
|---|---|---|---|---|
| Index pass | 4 | 0.3 | 4 | 0.7 |
| seam_inv_1 | 72 | 5.5 | 56 | 5.8 |
| seam_nand2_1 | 98 | 14.9 | 84 | 7.9 |
| seam_mux2_1 | 170 | 56.1 | 190 | 41.4 |
| seam_sdff_1 clock-to-Q, 3 x 3 | 36 | 42.3 | 36 | 46.9 |
| seam_sdff_1 capacitance | 12 | 2.8 | 12 | 2.5 |
| seam_sdff_1 leakage | 16 | 12.4 | 16 | 13.2 |
| seam_sdff_1 setup and hold | 473 | 118.3 | 491 | 112.0 |
| Whole corner | 881 | 252.7 | 889 | 230.7 |

The setup and hold took 56 searches of 413 transients at tt_027C_0v50 and 58 of 431 at
ss_n40C_0v45, 7.4 a search, 48 and 50 of them from a predicted value, and 60 runs each of side
states checked at one value and of their references. An earlier version of the search, run the
same way twice with the same 554 transients at tt_027C_0v50, took 123.2 s once and 158.6 s the other
time, so the machine's time per transient varies by about 30% between runs. Before this issue the
72 searches of the flop at three table points took 908 transients in 697.3 s at ss_n40C_0v45, 12.6
a search and 0.77 s a transient (`studies/budget/constraints.py` at f772fe0).

### 4.2 The twelve cells

The projection counts transients per corner at the times per transient of section 4.1, and the
corners run side by side, so the stage takes as long as the slower corner. The five flops hold 13
constrained pins, and a pin's side states set its cost: one for seam_dff_1's D, two for each pin of
seam_sdff_1 and seam_sdff_2 and for D and DE of seam_edff_1, and for seam_sedff_1 four for D and
DE and eight for SCD and SCE, once side states range over the stored value (finding L15). A pin
with S side states costs, for each kind and edge, (4 + f) searches of 7.43 transients, the mean at
ss_n40C_0v45, and 5 (S - 1) runs of checks and references. f, the searches of side states that
fail their check, is 0.83 for S = 2 as measured and H(S) - 1 + 0.33 otherwise, H being the harmonic
number. Clock-to-Q runs count 9 points times the pairs of data states (1, 4 and 4 for seam_dff_1,
seam_sdff_1 and seam_sdff_2, and an estimated 4 and 8 for seam_edff_1 and seam_sedff_1),
capacitance runs each data pin by the states of the others, and leakage runs both stored values by
every data state.

| Part | Arithmetic | tt_027C_0v50 (s) | ss_n40C_0v45 (s) |
|---|---|---|---|
| Logic cells, 3 drawn | measured | 76.8 | 55.8 |
| Logic cells, 4 to come | inv_4 as inv_1, buf_2 as 1.5 inv_1, nor2_1 as nand2_1, conb_1 0.5 s | 29.2 | 22.9 |
| Clock-to-Q, 5 flops | 189 transients at 1.18 and 1.30 s | 222 | 246 |
| Capacitance, 5 flops | 61 transients at 0.23 and 0.21 s | 14 | 13 |
| Leakage, 5 flops | 76 transients at 0.78 and 0.83 s | 59 | 63 |
| Setup and hold, 13 pins | 2509 transients at 0.250 and 0.228 s | 628 | 572 |
| Total | | 1029 (17.1 min) | 973 (16.2 min) |

The 2509 constraint transients are four kinds and edges times 627 a set: 29.7 for seam_dff_1, 40.9
for each pin of two side states (eight pins), 55.2 for each of four and 80.0 for each of eight.
The projection of 17.1 minutes lies within the 20 minutes that the plan allows the stage (seam-slice
architecture, section 10), and 2.1 minutes above the 15 minutes that the issue on the flop's
Liberty quotes from the plan before finding L16. With the 30% spread of the machine's time per
transient, a run can take up to about 22 minutes.

## 5. Figures that differ from signoff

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
