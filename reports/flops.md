# seam scan flop latch study

## 1. Design

The scan flop of the library (pins CLK, D, SCD, SCE and Q, with Q taking D when SCE is low and SCD
when SCE is high at the rising CLK edge) is a master-slave flop with the scan mux in front. Three
latch topologies were compared at ss_n40C_0v45 on the schematic, with wiring capacitance estimated
from the drawn cells. All three share the scan mux (an SCE inverter and two tristate inverters into
one node, `mux_b`, which holds the inverse of the selected input) and the output inverter, which
drives Q from the slave's inverted node at the drive-1 inverter sizes.

- Candidate (a), `tg`, has transmission-gate latches with clocked feedback. Two inverters make
  `clk_b` and `clk_p` from CLK. The master gate is open while CLK is low, and a tristate inverter
  closes the master loop while CLK is high. The slave gate and its tristate work the other way
  round.
- Candidate (b), `nfet`, has latches written only through nfet stacks against weak pfet keepers.
  Each latch is a pair of cross-coupled inverters whose pfets are the keepers, and each side is
  pulled low by a stack of two nfets. The master stacks take `clk_b` from one clock inverter and
  the mux outputs (`mux_b` and its inverse `mux`). The slave stacks take CLK itself and the master
  nodes, so that on the falling edge the slave is shut before the master opens.
- Candidate (c), `pfet`, has latches written only through pfet stacks against weak nfet keepers.
  It is the mirror of (b). Each latch is a pair of drive-1 inverters whose nfets are the keepers,
  and each side is pulled high by a stack of two pfets. The master stacks take CLK itself and the
  mux outputs, and the slave stacks take `clk_b` and the master nodes, so that on the rising edge
  the master is shut before the slave opens.

Candidate (c) was left out of the first study, because at the old sizes 47 pA from its series pfets
met 68 pA from its keeper and its write of a 1 failed at nominal (seam-slice design review, finding
R4). The review's finding L6 showed that the keeper carries only 42 to 45 pA at the new nfet length,
so the write may win, and the study now runs it.

Every nfet is nfet_01v8_lvt at L = 0.17 um and every pfet is pfet_01v8 at L = 0.15 um, the lengths
of `tech/devices.toml`. No drawn length or finger width lies within 3 nm of an edge that two model
bins share (nfet L at 180 and 250 nm, nfet W at 1000 nm, pfet L at 180 and 250 nm, pfet W at 550 and
1000 nm). A width above the row's largest finger (0.52 um for the nfet, 0.995 um for the pfet) is
drawn as fingers of equal width. The widths of the three candidates as studied are given in the
table below.

| Part | (a) tg, W n / p (um) | (b) nfet, W n / p (um) | (c) pfet, W n / p (um) |
|---|---|---|---|
| SCE inverter | 0.42 / 0.52 | 0.42 / 0.52 | 0.42 / 0.52 |
| Mux tristates, each device of the stacks | 0.52 / 0.52 | 0.52 / 0.52 | 0.52 / 0.52 |
| Mux output inverter | none | 0.42 / 0.52 | 0.42 / 0.52 |
| Clock inverters | two, 0.42 / 0.52 | one, 0.42 / 0.52 | one, 0.42 / 0.52 |
| Latch write | gates 0.52 / 0.52 | stacks of two nfets of three 0.52 fingers | stacks of two pfets of five 0.52 fingers |
| Latch hold | inverter 0.42 / 0.52, tristate 0.42 / 0.42 | cross-coupled inverters 0.42 / 0.42 | cross-coupled inverters 0.42 / 0.52 |
| Output inverter | 0.42 / 0.52 | 0.42 / 0.52 | 0.42 / 0.52 |
| Devices | 32 | 32 | 32 |

Every device with its nodes and finger count is listed in `studies/flops/results.json`, which the
tables of this report come from (`python studies/flops/study.py --tables` prints them).

## 2. Benches

### 2.1 Conditions

Every run was made in one libngspice session per candidate through `seam/spice/session.py`, which sets
the kit's compatibility mode (`ngbehavior=hsa`), with the reduced model deck that `seam/spice/models.py`
writes from section ss of `libs.tech/combined` and the `[spice]` options of `signoff/seam.toml`.
The conditions at 0.45 V are given in the table below.

| Item | Value |
|---|---|
| Corner | ss, -40 C, 0.45 V |
| Options | gmin = 1e-18, abstol = 1e-18, one thread |
| Input ramps | 25 us from rail to rail, a slew of 15 us from 20% to 80% (the middle slew of the ss Liberty tables of the redrawn cells) |
| Load on Q | 4.8 fF (the middle load of those tables) |
| Clock period | 800 us, high for half of it |
| Largest time step | a fifth of the input ramp |

The period leaves 0.6 periods of setup in the capture bench, 480 us, three times the largest
nominal setup of the three candidates (143.6 us). The largest time step was checked against a four
times finer one at nominal, as the table below gives. The two differ by at most 1.5%.

| Candidate | Case | Clock-to-Q, step of ramp/5 (us) | Clock-to-Q, step of ramp/20 (us) |
|---|---|---|---|
| tg | D rise | 89.410 | 89.634 |
| tg | D fall | 99.029 | 99.170 |
| nfet | D rise | 40.567 | 40.982 |
| nfet | D fall | 79.627 | 79.892 |
| pfet | D rise | 91.846 | 92.703 |
| pfet | D fall | 66.097 | 67.088 |

The benches destroy all plots before each run, because ngspice keeps the plot of every run in a
session and slows down as they pile up.

### 2.2 Model bin edges

The candidates pass through `seam/spice/bins.py`, which reads the shared bin edges from the kit's model
file. A candidate with a length or finger width within 3 nm of such an edge is refused before it is
simulated. Every subcircuit and drive deck the study writes is checked again from its text before
the runs start, and `results.json` lists the files checked. `python -m seam.spice.bins` on the fifteen
netlists of the run (`build/flops/*/seam_flop_*_[0-9].spice` and `build/flops/*/*_drive.sp`) found
no breach. The capture and setup decks hold no kit device of their own.

### 2.3 Wiring capacitance

The schematic carries diffusion areas and perimeters as Magic extracts them from the redrawn
seam_inv_1 and seam_nand2_1, with the diffusion 0.265 um long on a contacted side and 0.12 um long
inside a stack, which `tests/test_flops_built.py` holds to the extracted cells. Each signal node
gets a capacitor to VGND built from the extracted netlists of the drawn cells, which are read at run
time. The units are given in the table below. Each is the sum of every capacitor on that net,
coupling to other signal nets included, since a node's neighbours are not known before layout.

| Unit | Net it comes from | Value (fF) |
|---|---|---|
| Per pair of diffusion terminals | seam_inv_1 Y | 0.269 |
| Per pair of gates | seam_inv_1 A | 0.382 |
| Stack node | seam_nand2_1 stack | 0.0085 |

A node between the two devices of a stack gets the stack unit. Any other node gets the first unit
for every pair of diffusion terminals on it and the second for every pair of gates, rounded up,
because in the drawn inverter one nfet and one pfet carry each of those nets. The values per node
are given in the table below. Candidates (b) and (c) have the same nodes and the same values.

| Node | tg (fF) | nfet and pfet (fF) |
|---|---|---|
| CLK | 0.382 | 0.765 |
| D, SCD | 0.382 | 0.382 |
| SCE | 0.765 | 0.765 |
| sce_b | 0.652 | 0.652 |
| mux_b | 0.808 | 1.304 |
| mux | | 0.652 |
| clk_b | 1.417 | 0.652 |
| clk_p | 1.034 | |
| master, master_b | 0.921 | 1.304 |
| slave | 0.921 | 0.921 |
| slave_b | 1.034 | 1.304 |
| Q | 0.269 | 0.269 |
| Stack nodes | 0.009 | 0.009 |

### 2.4 Capture

The capture bench runs 17 clock cycles with one input pattern each. The first pattern stores 0,
and the other sixteen follow an Euler circuit over the two stored values, so that each of the
eight patterns of D, SCD and SCE is met once from a stored 0 and once from a stored 1. Inputs
change 0.4 periods after each rising edge. Q is read by value 0.95 periods after each rising edge,
after the falling edge too, and a value counts as right only within 10% of VDD of the rail it
should hold. Wrong values are counted, so a missed capture is a result and never a failed measure
(design review, finding R8).

### 2.5 Setup and clock-to-Q

The setup bench stores the old value at a first edge and changes one input at an offset before
the second rising edge, at 1.5 periods. Q is read by value 0.45 periods later. The bisection of
`seam/characterise/constraint.py` finds the least offset at which Q is right and its clock-to-Q is no more than
10% above its value at the long offset of 0.4 periods (320 us), to 1% or 50 ps, with no margin
(finding R5). The cases are given in the table below with their nominal figures. D switches with
SCD held at D's old value. SCE switches between both data pairs in both directions, and its setup
is the largest of the four (second review, case 1). Clock-to-Q is that of the long-offset runs of
the two D cases.

| Case | tg setup (us) | tg clock-to-Q (us) | nfet setup (us) | nfet clock-to-Q (us) | pfet setup (us) | pfet clock-to-Q (us) |
|---|---|---|---|---|---|---|
| D rise | 58.9 | 89.4 | 122.1 | 40.6 | 110.9 | 91.8 |
| D fall | 66.3 | 99.0 | 129.6 | 79.6 | 127.0 | 66.1 |
| SCE rise, D 1 SCD 0 | 80.2 | 99.0 | 143.6 | 79.6 | 141.3 | 66.1 |
| SCE rise, D 0 SCD 1 | 60.9 | 89.4 | 124.2 | 40.7 | 112.5 | 91.8 |
| SCE fall, D 1 SCD 0 | 72.5 | 89.4 | 135.5 | 40.6 | 124.5 | 91.8 |
| SCE fall, D 0 SCD 1 | 69.2 | 99.0 | 132.7 | 79.7 | 130.0 | 66.1 |

A sample's search starts from a bracket of 10% either side of the nominal boundary, after its own
run at the long offset. Where the sample fails at the upper end, the search falls back to the long
offset, and where it passes at the lower end, the search goes on below the bracket as a nominal
search does. Sample 15 of tg needed the second rule, because its D fall setup lies near zero with a
clock-to-Q of 159 us. A sample whose Q is wrong at the long offset, or does not hold the value that
the first edge stores a period earlier, has no setup, and this is its result.

### 2.6 CLK pin capacitance

With every data input held low, the charge that the CLK source gives over its falling edge and
over the second rising edge is taken over the ramp and a tenth of a period after it, which holds
the local clock nodes' own edges. The pin capacitance is the larger charge over the swing.

### 2.7 Write margin

The feedback devices are upsized by a multiplier on their instances, which keeps the drawn finger
width and its model bin, and the models' mismatch takes the same count. For tg they are the two
devices of each feedback tristate gated by the latch node (the inverter part, its clocked devices
unchanged). For nfet they are the four keeper pfets, and for pfet the four keeper nfets. The factor
doubles from 1 up to a cap of 64 and is then split geometrically until the last pass and the first
failure lie within a ratio of 1.2. A write fails when the capture bench counts any wrong value. The
nominal search is repeated at four times the bench period, which tells a write that fails from one
that only slows down. Every sample is run once at x64 and four times the period, and a sample that
fails there is run again at sixteen times the period.

ngspice stopped 24 of the 30 pfet runs at x64 and four times the period with a time step too small,
and a run at a quarter of the study's step stopped the same way. Such a run is kept with its reason
and counts as neither a pass nor a fail.

### 2.8 Lowest and highest VDD

`seam/characterise/vdd_search.py` searches from 0.55 V down in steps of 25 mV and then to 5 mV. The floor is
0.05 V, below the module's usual 0.30 V, because tg still captures at 0.125 V. The period and the
input ramps are multiplied by the factor below, which is CV/I of the device that slows down most.
I is the model's own drain current of the drive-1 inverter's devices (nfet_01v8_lvt of 0.42 um and
pfet_01v8 of 0.52 um) at VGS = VDS = VDD, from an operating point at each VDD of the 5 mV grid. The
source branch was not used, because it also carries the drain junction's reverse current, which is
the larger of the two at the lowest VDDs at ss. Some points are given in the table below.

| VDD (V) | nfet_01v8_lvt (nA) | pfet_01v8 (nA) | Period factor |
|---|---|---|---|
| 0.55 | 4.496 | 0.6979 | 0.1867 |
| 0.45 | 0.1318 | 0.1066 | 1 |
| 0.40 | 0.02153 | 0.03897 | 5.441 |
| 0.35 | 0.003479 | 0.01281 | 29.46 |
| 0.30 | 0.0005586 | 0.003558 | 157.3 |
| 0.25 | 8.922e-05 | 0.0008152 | 820.6 |
| 0.20 | 1.417e-05 | 0.0001596 | 4134 |
| 0.15 | 2.229e-06 | 2.838e-05 | 19710 |
| 0.10 | 3.437e-07 | 4.776e-06 | 85210 |

A VDD passes when the nominal circuit and then each of the 30 samples capture every pattern. The
first failing sample ends that point, and the report names it. Where the top of the search already
fails, the study steps up from 0.45 V in the same steps to the highest VDD that passes, and then
searches the lowest VDD down from there. A latch written against a keeper can fail at the top,
because from 0.45 V to 0.55 V the nfet's current grows 34 times and the pfet's only 6.5 times.

### 2.9 Mismatch

The models draw mismatch with `mc_mm_switch = 1`. Samples take the seeds 1 to 30, and `setseed`
with the sample's seed comes before every `reset` through `Runs.alter` of `seam/characterise/corner.py`
(finding R9).

## 3. Sizing at the slow corner

Each candidate was sized at ss at nominal first. The sizings that were run are given in the table
below. The first of each candidate is the one the samples take.

| Candidate | Sizing | Width (sites) | Setup D (us) | Setup SCE (us) | Clock-to-Q rise (us) | Clock-to-Q fall (us) | Write margin |
|---|---|---|---|---|---|---|---|
| tg | gates 0.52 / 0.52 | 35 | 66.3 | 80.2 | 89.4 | 99.0 | x26.9 (fails x32) |
| tg | gates 0.52 / 2 x 0.52 | 37 | 67.9 | 81.4 | 84.6 | 102.7 | x32 (fails x38.1) |
| tg | gates 0.52 / 0.995 | 35 | 70.2 | 84.2 | 91.8 | 103.5 | x26.9 (fails x32) |
| tg | gates 0.42 / 0.42 | 35 | 70.0 | 84.5 | 99.1 | 103.1 | x22.6 (fails x26.9) |
| nfet | stacks 3 x 0.52, keepers 0.42 | 53 | 129.6 | 143.6 | 40.6 | 79.6 | x3.36 (fails x4) |
| nfet | stacks 0.52, keepers 0.42 | 37 | none | none | 237.4 | none | x1 (fails x1.19) |
| nfet | stacks 2 x 0.52, keepers 0.42 | 45 | 132.7 | 146.8 | 51.2 | 83.0 | x2.38 (fails x2.83) |
| nfet | stacks 3 x 0.52, keepers 0.84 | 53 | 147.7 | 162.1 | 49.9 | 68.7 | x2 (fails x2.38) |
| pfet | stacks 5 x 0.52, keepers 0.42 | 69 | 127.0 | 141.3 | 91.8 | 66.1 | x1.68 (fails x2) |
| pfet | stacks 3 x 0.52, keepers 0.42 | 53 | none | none | none | 210.1 | x1 (fails x1.19) |
| pfet | stacks 4 x 0.52, keepers 0.42 | 61 | 179.5 | 192.6 | 98.1 | 79.8 | x1.41 (fails x1.68) |
| pfet | stacks 3 x 0.995, keepers 0.42 | 53 | none | none | none | 118.7 | x1.19 (fails x1.41) |

A setup of none means that Q is wrong at the long offset of 320 us, or does not hold the value that
the first edge stores, in at least one case of that figure.

Every pfet that the first study drew at 1.0 um, now a shared bin edge, takes one finger of 0.52 um,
the pfet of the drive-1 inverter. A pfet_01v8 finger carries more current per um when narrow (at ss,
about 0.21 nA/um at 0.55 um against 0.148 nA/um at 1.0 um, seam-slice architecture, section 2), so
a wide finger adds more gate and diffusion capacitance than current. The tg sizings show it on the
gates that pass a 1. One 0.995 um finger is slower than one 0.52 um finger in every figure. Two
0.52 um fingers shorten the rising clock-to-Q by 5% but lengthen the falling one by 4% and the
setups by about 1.5 us, for two more sites. One 0.52 um finger is taken. The feedback tristates stay
at the least width, because they only hold the node while the gates are shut.

Where a pfet must win against a keeper, as in the stacks of candidate (c), it takes several 0.52 um
fingers. Three fingers do not capture a rising D within 320 us, nor do three fingers of 0.995 um,
which have nearly twice the gate. Four fingers give a margin of x1.41 and five x1.68. For each of
the ratioed latches the samples take the run sizing of the largest write margin, so that mismatch
meets its strongest write. That is three 0.52 um fingers per stack device for nfet (x3.36 against
x2.38 with two) and five for pfet. A keeper of 0.84 um speeds the falling Q of nfet but lowers its
margin to x2.

The width is an estimate in 0.46 um sites. A gate column holds one nfet finger over one pfet finger
with a common gate, as the row joins them by a poly column, and each stage takes one more site for
its outer contacts and the break to the next. The estimate gives seam_inv_1 exactly (3 sites) and
seam_nand2_1 one site wide (4 against 3).

## 4. Figures

The figures of the three candidates at nominal and the worst of the 30 samples are given in the
table below, with the seed of the sample in parentheses. For the lowest VDD the seed is that of the
first sample to fail one step below. Capture is at 0.45 V and the bench period at the drawn sizes.

| Figure | tg nominal | tg worst of 30 (seed) | nfet nominal | nfet worst of 30 (seed) | pfet nominal | pfet worst of 30 (seed) |
|---|---|---|---|---|---|---|
| Width (sites) | 35 | 35 | 53 | 53 | 69 | 69 |
| Capture of every pattern at 0.45 V | yes | 30 of 30 | yes | 30 of 30 | yes | 13 of 30 |
| CLK pin capacitance (fF) | 1.155 | 1.160 (6) | 3.884 | 3.894 (8) | 4.737 | 4.809 (24) |
| Clock-to-Q, Q rising (us) | 89.4 | 170.2 (25) | 40.6 | no capture (8) | 91.8 | no capture (17 samples) |
| Clock-to-Q, Q falling (us) | 99.0 | 187.3 (14) | 79.6 | 192.9 (9) | 66.1 | no capture (12 samples) |
| Setup of D (us) | 66.3 | 190.4 (23) | 129.6 | no capture (8) | 127.0 | no capture (18 samples) |
| Setup of SCE (us) | 80.2 | 203.6 (23) | 143.6 | no capture (8) | 141.3 | no capture (18 samples) |
| Write margin at the bench period | x26.9, fails x32 | x11.3 (14) | x3.36, fails x4 | x1.19 (24) | x1.68, fails x2 | fails at x1 (17 samples) |
| Write margin at four times the period | no failure up to x64 | 29 at x64, seed 14 at x64 and 16 times the period | x4, fails x4.76 | fails at x64 and 16 times the period (all 30) | x2.38, fails x2.83 | fails at x64 (6, of which 4 also at 16 times the period and 2 stopped there), stopped (24) |
| Lowest VDD, every pattern (V) | 0.115 | 0.195 (2) | none, see below | 0.445 (24) | 0.130 | none, fails at 0.45 V (1) |
| Highest VDD up to 0.55 V (V) | 0.55 passes | 0.55 passes | 0.55 passes | 0.55 passes | 0.490 | none, fails at 0.45 V (1) |

The samples of pfet that miss a capture at 0.45 V are seeds 1, 2, 4, 5, 7, 9, 11, 13, 16, 18, 20,
23, 24, 25, 26, 27 and 28. For nfet, sample 8 writes a rising D too slowly to capture it at the
long offset of 320 us, so its setup and rising clock-to-Q do not exist at this period, though it
captures every pattern of the capture bench.

The runs of the nominal write-margin searches are given in the table below.

| Candidate | Period | Runs (feedback factor, pass or fail) |
|---|---|---|
| tg | bench | x1 pass, x2 pass, x4 pass, x8 pass, x16 pass, x32 fail, x22.6 pass, x26.9 pass |
| tg | 4 x bench | x1 pass, x2 pass, x4 pass, x8 pass, x16 pass, x32 pass, x64 pass |
| nfet | bench | x1 pass, x2 pass, x4 fail, x2.83 pass, x3.36 pass |
| nfet | 4 x bench | x1 pass, x2 pass, x4 pass, x8 fail, x5.66 fail, x4.76 fail |
| pfet | bench | x1 pass, x2 fail, x1.41 pass, x1.68 pass |
| pfet | 4 x bench | x1 pass, x2 pass, x4 fail, x2.83 fail, x2.38 pass |

The tg failures at the bench period are failures of delay. An upsized feedback tristate loads the
latch inverters with its gates. The nominal flop captures every pattern at x64 once the period is
four times longer, and so do 29 of the 30 samples. The last one, seed 14, fails at x64 and four
times the period and captures every pattern at x64 and sixteen times it. The nfet and pfet failures
are failures of the write. They stay near the same factor when the period grows, and no sample
passes at x64.

The lowest-VDD searches are given in the table below.

| Candidate | Search | VDD (V) | Failing VDD (V) | Runs |
|---|---|---|---|---|
| tg | nominal, lowest | 0.115 | 0.110 | 0.550 to 0.125 pass, 0.100 to 0.050 fail, 0.115 pass, 0.110 fail |
| tg | every sample, lowest | 0.195 | 0.190 | 0.550 to 0.200 pass, 0.175 to 0.050 fail, 0.190 fail, 0.195 pass |
| nfet | nominal, lowest | none | | 0.550 to 0.325 pass, 0.300 to 0.150 fail, 0.125 pass, then stopped |
| nfet | every sample, lowest | 0.445 | 0.440 | 0.550 to 0.450 pass, 0.425 to 0.050 fail, 0.440 fail, 0.445 pass |
| pfet | nominal, highest | 0.490 | 0.495 | 0.450 pass, 0.475 pass, 0.500 fail, 0.485 pass, 0.490 pass, 0.495 fail |
| pfet | nominal, lowest | 0.130 | 0.125 | 0.490 to 0.140 pass, 0.115 to 0.050 fail, 0.130 pass, 0.125 fail |
| pfet | every sample, highest | none | 0.450 | 0.450 fail (seed 1) |
| pfet | every sample, lowest | none | | 0.550 fail |

At its failing VDD the nominal tg also fails with four times the scaled period (9 wrong values at
0.110 V), so its limit is one of the latch and not of the period rule. The same holds for pfet at
0.125 V (8 wrong values). The nominal nfet search stopped with a non-monotonic response, since nfet
fails from 0.300 V to 0.150 V and passes again at 0.125 V. At 0.300 V it also fails with four times
the scaled period (8 wrong values). Over every sample nfet needs 0.445 V (seed 24 fails at 0.440 V).
The nominal pfet works only from 0.130 V to 0.490 V, and over the samples it fails at 0.45 V
(seed 1), so it misses the specification's requirement that the flops work at 0.45 V at the slow
corner.

## 5. Choice

The transmission-gate latch with clocked feedback (tg) is chosen again. Over the 30 samples it
captures every pattern down to 0.195 V, with setups of at most 204 us and a clock-to-Q of at most
187 us at the 800 us bench period, and no upsizing of its feedback up to x64 fails a write. It is
18 sites narrower in the estimate than the nfet-written latch and 34 narrower than the pfet-written
one, and its CLK pin capacitance is 30% and 24% of theirs, since their stacks take CLK directly.

The nfet-written latch is faster at nominal for a rising Q (40.6 us against 89.4 us), but its write
is ratioed against the keepers. Mismatch at ss leaves sample 24 a margin of x1.19, sample 8 does not
capture a rising D within 320 us, and over every sample it needs 0.445 V. The pfet-written latch
now writes at nominal, as finding L6 expected, but only with five 0.52 um fingers per stack device
and only between 0.130 V and 0.490 V. Its keeper nfets gain current with VDD far faster than its
pfets, and mismatch at 0.45 V already stops the write in 17 of the 30 samples.

## 6. The sedff_1 fault

The planted fault of the specification upsizes the latch feedback inverter of sedff_1 until the
write fails at the slow corner. With the chosen latch it cannot fail. The feedback tristate is shut
by its clocked devices whenever the transmission gate writes the node, so the write never meets
it. The runs of section 4 show it. Upsized x64, the nominal flop and 29 of the 30 samples capture
every pattern at four times the bench period, and seed 14 does so at sixteen times it. The
failures at the bench period, from x32 at nominal and from x13.5 in seed 14, come from the delay
that the larger gates add. They go away with a longer period, so they are not the write failure
that the fault names and depend on the bench's period.

The fault therefore stays on the pending list as a listed miss, with this section as its evidence.
The latch is not changed to catch it.

## 7. Checks against second runs

Two figures of the chosen latch are held by `tests/test_flops_built.py` against runs made another
way, as the table below gives.

| Figure | Study | Second run | Result |
|---|---|---|---|
| Lowest VDD at nominal | passes at 0.115 V, fails at 0.110 V | batch ngspice on a capture deck whose own control block reads Q and prints `errors = N`, at the study's scaled period | 0 errors at 0.115 V, 9 errors at 0.110 V |
| CLK pin capacitance | 1.155 fF | cgg, cgso and cgdo of each device on CLK from a model operating point (gate at VDD/2, drain and source at their rail), plus the 0.382 fF of wiring | 1.020 fF (0.638 fF of gates), the study 1.13 times higher, within the factor of 1.5 |

The hand value leaves out the Miller charge of the clock inverter's drain overlap, which accounts
for most of the difference. Both rows come from `taskset -c 5,6,7 .venv/bin/python -m pytest -q -s
-m built -k "flop or capture or minvdd or sequential"` after `make`.

The minimum-supply deck of signoff, `signoff/benches/minvdd_sdff_1.py`, gives 0.235 V on the
chosen schematic at ss in the same pytest run (`tests/test_minvdd_bench.py`), against the study's
0.115 V. The deck reads Q 0.35 periods after each rising edge and 0.45 periods after each falling
edge, where the study reads it 0.95 periods after the rising edge, and the schematic carries no
wiring capacitance. The two figures answer different questions and are not compared by a test.

## 8. Run time

The study was run as

```
OMP_NUM_THREADS=1 taskset -c 5,6,7 .venv/bin/python studies/flops/study.py
```

with the three candidates side by side as three processes on cores 5, 6 and 7. The wall time was
1255 s. The transients and operating points of each candidate are given in the table below.

| Candidate | Capture transients | Setup transients | Operating points | Time (s) |
|---|---|---|---|---|
| tg | 841 | 2310 | 101 | 1254 |
| nfet | 492 | 1934 | 101 | 902 |
| pfet | 131 | 1198 | 101 | 451 |

The setup transients include one CLK charge run per sample. The lowest VDD over every sample took
509 capture transients for tg (467 s), because a passing point runs all 31 circuits, and 246 for
nfet (246 s). The pfet samples needed few transients, since most of their searches end at the long
offset.

The unit tests of the study's own rules are in `tests/test_flops.py`, on cases in
`tests/cases/flops_*`.
