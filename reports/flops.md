# seam scan flop latch study

## 1. Design

The scan flop of the library (pins CLK, D, SCD, SCE and Q, with Q taking D when SCE is low and SCD
when SCE is high at the rising CLK edge) is a master-slave flop with the scan mux in front. Two
latch topologies were compared at ss_n40C_0v45 on the schematic, with wiring capacitance estimated
from the drawn cells. Both candidates share the scan mux (an SCE inverter and two tristate
inverters into one node, `mux_b`, which holds the inverse of the selected input) and the output
inverter, which drives Q from the slave's inverted node at the seam_inv_1 sizes.

- Candidate (a), `tg`, has transmission-gate latches with clocked feedback. Two inverters make
  `clk_b` and `clk_p` from CLK. The master gate is open while CLK is low, and a tristate inverter
  closes the master loop while CLK is high. The slave gate and its tristate work the other way
  round.
- Candidate (b), `nfet`, has latches written only through nfet stacks against weak pfet keepers.
  Each latch is a pair of cross-coupled inverters whose pfets are the keepers, and each side is
  pulled low by a stack of two nfets. The master stacks take `clk_b` from one clock inverter and
  the mux outputs (`mux_b` and its inverse `mux`). The slave stacks take CLK itself and the master
  nodes, so that on the falling edge the slave is shut before the master opens.

A third topology, a latch written through series pfets against an nfet keeper, was left out. At
ss it fails its write of a 1 at nominal sizes, because 47 pA from the series pfets meets 68 pA from
the keeper (seam-slice design review, finding R4).

The widths of the two candidates as studied are given in the table below. Every nfet is
nfet_01v8_lvt at L = 0.18 um and every pfet is pfet_01v8 at L = 0.15 um. A width above the row's
largest finger (0.52 um for the nfet, 1.00 um for the pfet) is drawn as fingers of equal width.

| Part | (a) tg, W n / p (um) | (b) nfet, W n / p (um) |
|---|---|---|
| SCE inverter | 0.42 / 1.0 | 0.42 / 1.0 |
| Mux tristates, each device of the stacks | 0.52 / 1.0 | 0.52 / 1.0 |
| Mux output inverter | none | 0.42 / 1.0 |
| Clock inverters | two, 0.42 / 1.0 | one, 0.42 / 1.0 |
| Latch write | gates 0.52 / 1.0 | stacks of two nfets of 1.04 (two 0.52 fingers) |
| Latch hold | inverter 0.42 / 1.0, tristate 0.42 / 0.42 | cross-coupled inverters 0.42 / 0.42 |
| Output inverter | 0.425 / 1.0 | 0.425 / 1.0 |
| Devices | 32 | 32 |

Every device with its nodes is listed in `studies/flops/results.json`, which the tables of this
report come from (`python studies/flops/study.py --tables` prints them).

## 2. Benches

### 2.1 Conditions

Every run was made in one libngspice session per candidate through `seam/session.py`, which sets
the kit's compatibility mode (`ngbehavior=hsa`), with the reduced model deck that `seam/models.py`
writes from section ss of `libs.tech/combined` and the `[spice]` options of `signoff/seam.toml`.
The conditions at 0.45 V are given in the table below.

| Item | Value |
|---|---|
| Corner | ss, -40 C, 0.45 V |
| Options | gmin = 1e-18, abstol = 1e-18, one thread |
| Input ramps | 23.3 us from rail to rail, a slew of 14 us from 20% to 80% (the middle slew of the ss Liberty tables) |
| Load on Q | 6.1 fF (the middle load of the ss Liberty tables) |
| Clock period | 800 us, high for half of it |
| Largest time step | a fifth of the input ramp |

The period leaves 0.6 periods of setup in the capture bench, over three times the larger nominal
setup of the two candidates. The largest time step was checked against a four times finer one at
nominal, as the table below gives. The two differ by less than 0.9%.

| Candidate | Case | Clock-to-Q, step of ramp/5 (us) | Clock-to-Q, step of ramp/20 (us) |
|---|---|---|---|
| tg | D rise | 84.072 | 84.231 |
| tg | D fall | 85.170 | 85.298 |
| nfet | D rise | 40.096 | 40.450 |
| nfet | D fall | 73.066 | 73.223 |

ngspice keeps the plot of every run in a session, and a probe of 400 setup transients in one
session slowed from 16.9 s to 27.1 s per hundred. The benches therefore destroy all plots before
each run.

### 2.2 Wiring capacitance

The schematic carries diffusion areas and perimeters as Magic extracts them from seam_inv_1 and
seam_nand2_1, with the diffusion 0.265 um long on a contacted side and 0.11 um long inside a stack.
Each signal node gets a capacitor to VGND built from the extracted netlists of the drawn cells,
which are read at run time. The units are given in the table below. Each is the sum of every
capacitor on that net, coupling to other signal nets included, since a node's neighbours are
not known before layout.

| Unit | Net it comes from | Value (fF) |
|---|---|---|
| Per pair of diffusion terminals | seam_inv_1 Y | 0.250 |
| Per pair of gates | seam_inv_1 A | 0.330 |
| Stack node | seam_nand2_1 stack | 0.0077 |

A node between the two devices of a stack gets the stack unit. Any other node gets the first unit
for every pair of diffusion terminals on it and the second for every pair of gates, rounded up,
because in the drawn inverter one nfet and one pfet carry each of those nets. The values per node
are given in the table below.

| Node | tg (fF) | nfet (fF) |
|---|---|---|
| CLK | 0.330 | 0.660 |
| D, SCD | 0.330 | 0.330 |
| SCE | 0.660 | 0.660 |
| sce_b | 0.580 | 0.580 |
| mux_b | 0.749 | 1.159 |
| mux | | 0.580 |
| clk_b | 1.240 | 0.580 |
| clk_p | 0.910 | |
| master, master_b | 0.829 | 1.159 |
| slave | 0.829 | 0.829 |
| slave_b | 0.910 | 1.159 |
| Q | 0.250 | 0.250 |
| Stack nodes | 0.008 | 0.008 |

### 2.3 Capture

The capture bench runs 17 clock cycles with one input pattern each. The first pattern stores 0,
and the other sixteen follow an Euler circuit over the two stored values, so that each of the
eight patterns of D, SCD and SCE is met once from a stored 0 and once from a stored 1. Inputs
change 0.4 periods after each rising edge. Q is read by value 0.95 periods after each rising edge,
after the falling edge too, and a value counts as right only within 10% of VDD of the rail it
should hold. Wrong values are counted, so a missed capture is a result and never a failed measure
(design review, finding R8).

### 2.4 Setup and clock-to-Q

The setup bench stores the old value at a first edge and changes one input at an offset before
the second rising edge, at 1.5 periods. Q is read by value 0.45 periods later. The bisection of
`seam/constraint.py` finds the least offset at which Q is right and its clock-to-Q is no more than
10% above its value at the long offset of 0.4 periods (320 us), to 1% or 50 ps, with no margin
(finding R5). The cases are given in the table below with their nominal figures. D switches with
SCD held at D's old value. SCE switches between both data pairs in both directions, and its setup
is the largest of the four (second review, case 1). Over the 30 samples of tg each of the four SCE
cases was the largest in at least four samples. Clock-to-Q is that of the long-offset runs of the
two D cases.

| Case | tg setup (us) | tg clock-to-Q (us) | nfet setup (us) | nfet clock-to-Q (us) |
|---|---|---|---|---|
| D rise | 50.9 | 84.1 | 95.6 | 40.1 |
| D fall | 77.1 | 85.2 | 112.7 | 73.1 |
| SCE rise, D 1 SCD 0 | 90.5 | 85.2 | 125.8 | 73.1 |
| SCE rise, D 0 SCD 1 | 52.1 | 84.1 | 97.0 | 40.2 |
| SCE fall, D 1 SCD 0 | 64.7 | 84.1 | 109.7 | 40.1 |
| SCE fall, D 0 SCD 1 | 81.8 | 85.2 | 116.6 | 73.1 |

A sample's search starts from a bracket of 10% either side of the nominal boundary, after its own
run at the long offset, and falls back to the long offset where it fails at the upper end. A
sample whose Q is wrong at the long offset has no setup, and this is its result.

### 2.5 CLK pin capacitance

With every data input held low, the charge that the CLK source gives over its falling edge and
over the second rising edge is taken over the ramp and a tenth of a period after it, which holds
the local clock nodes' own edges. The pin capacitance is the larger charge over the swing.

### 2.6 Write margin

The feedback devices are upsized by a multiplier on their instances, which keeps the drawn finger
width and its model bin, and the models' mismatch takes the same count. For tg they are the two
devices of each feedback tristate gated by the latch node (the inverter part, its clocked devices
unchanged). For nfet they are the four keeper pfets. The factor doubles from 1 up to a cap of 64
and is then split geometrically until the last pass and the first failure lie within a ratio of
1.2. A write fails when the capture bench counts any wrong value. The nominal search is repeated at
four times the bench period, which tells a write that fails from one that only slows down, and
every sample is run once at x64 and four times the period.

### 2.7 Lowest VDD

`seam/vdd_search.py` searches from 0.55 V down in steps of 25 mV and then to 5 mV. The floor is
0.05 V, below the module's usual 0.30 V, because tg still captures at 0.10 V. The period and the
input ramps are multiplied by the factor below, which is CV/I of the device that slows down most.
I is the model's own drain current of a unit nfet_01v8_lvt (0.42 um) and pfet_01v8 (1 um) at
VGS = VDS = VDD, from an operating point at each VDD of the 5 mV grid. The source branch was not
used, because it also carries the drain junction's reverse current of about 1e-14 A, which is the
larger of the two below about 0.2 V at ss. Some points are given in the table below.

| VDD (V) | nfet_01v8_lvt (nA) | pfet_01v8 (nA) | Period factor |
|---|---|---|---|
| 0.55 | 6.729 | 1.08 | 0.1672 |
| 0.45 | 0.2002 | 0.1477 | 1 |
| 0.40 | 0.03259 | 0.05073 | 5.461 |
| 0.35 | 0.005233 | 0.01536 | 29.76 |
| 0.30 | 0.0008342 | 0.003809 | 160 |
| 0.25 | 0.0001323 | 0.0007587 | 840.8 |
| 0.20 | 2.086e-05 | 0.0001284 | 4266 |
| 0.15 | 3.261e-06 | 1.985e-05 | 20470 |
| 0.10 | 5.000e-07 | 2.925e-06 | 88980 |

A VDD passes when the nominal circuit and then each of the 30 samples capture every pattern. The
first failing sample ends that point, and the report names it.

### 2.8 Mismatch

The models draw mismatch with `mc_mm_switch = 1`. Samples take the seeds 1 to 30, and
`setseed` with the sample's seed comes before every `reset` through `Corner.alter` of
`seam/characterise.py` (finding R9). A probe read the threshold voltage of two devices of tg
after two resets under seed 5 in the capture deck, two more in the setup deck after `remcirc` and
two more back in the capture deck. It got the same values every time, and other values under
seed 6.

## 3. Sizing at the slow corner

Each candidate was sized at ss at nominal first. The sizings that were run are given in the table
below. The first of each candidate is the one the samples take.

| Candidate | Sizing | Width (sites) | Setup D (us) | Setup SCE (us) | Clock-to-Q rise (us) | Clock-to-Q fall (us) | Write margin |
|---|---|---|---|---|---|---|---|
| tg | gates 0.52 / 1.0 | 35 | 77.1 | 90.5 | 84.1 | 85.2 | x32 (fails x38.1) |
| tg | gates 0.42 / 0.42 | 35 | 77.7 | 91.1 | 92.7 | 84.2 | x26.9 (fails x32) |
| nfet | stacks 1.04, keepers 0.42 | 45 | 112.7 | 125.8 | 40.1 | 73.1 | x3.36 (fails x4) |
| nfet | stacks 0.52, keepers 0.42 | 37 | 136.9 | 149.7 | 77.1 | 91.3 | x1.68 (fails x2) |
| nfet | stacks 1.56, keepers 0.42 | 53 | 120.8 | 133.9 | 34.5 | 73.7 | x5.66 (fails x6.73) |
| nfet | stacks 1.04, keepers 0.84 | 45 | 124.8 | 137.6 | 51.3 | 64.4 | x2 (fails x2.38) |

For tg the pfet of each gate is at the row's largest finger of 1.0 um, since at ss a pfet carries
about a third of an nfet's current per um and it is the device that passes a 1. The narrow gates
save no site in the estimate and give a 10% longer clock-to-Q. The feedback tristates are at the
least width, because they only hold the node while the gates are shut.

For nfet the keepers are at the least pfet width of 0.42 um, and the stacks set the write margin.
With stacks of one finger a keeper of twice its size already fails the write at nominal, which
leaves nothing for mismatch. Stacks of two fingers give a margin of x3.36 for 8 more sites, and a
third finger adds another 8 sites for x5.66 with a longer setup. A keeper of 0.84 um speeds the
falling Q but lowers the margin to x2. The sizing of two-finger stacks and 0.42 um keepers was
taken.

The width is an estimate in 0.46 um sites. A gate column holds one nfet finger over one pfet finger
with a common gate, as the row joins them by a poly column, and each stage takes one more site for
its outer contacts and the break to the next. The estimate gives the drawn seam_inv_1 exactly (3
sites) and seam_nand2_1 one site wide (4 against 3). It splits every gate pair with two clock
phases into two columns, so it counts the transmission gates and tristates of tg generously. The
kit's sky130_fd_sc_hd__sdfxtp_1 holds 32 devices in 21 sites, as its SPICE netlist and LEF in the
kit give.

## 4. Figures

The figures of both candidates at nominal and the worst of the 30 samples are given in the table
below, with the seed of the sample in parentheses. For the lowest VDD the seed is that of the first
sample to fail one step below.

| Figure | tg nominal | tg worst of 30 | nfet nominal | nfet worst of 30 |
|---|---|---|---|---|
| Width (sites) | 35 | 35 | 45 | 45 |
| CLK pin capacitance (fF) | 1.485 | 1.491 (13) | 3.414 | 3.426 (26) |
| Clock-to-Q, Q rising (us) | 84.1 | 144.3 (25) | 40.1 | no capture (8, 24) |
| Clock-to-Q, Q falling (us) | 85.2 | 144.9 (14) | 73.1 | 197.2 (9) |
| Setup of D (us) | 77.1 | 158.1 (23) | 112.7 | no capture (8, 24) |
| Setup of SCE (us) | 90.5 | 169.3 (23) | 125.8 | no capture (8, 24) |
| Write margin at the bench period | x32, fails x38.1 | x16 (13) | x3.36, fails x4 | fails at x1 (24) |
| Write margin at four times the period | no failure up to x64 | no failure at x64 (all 30) | x4, fails x4.76 | fails at x64 (all 30) |
| Lowest VDD, every pattern (V) | 0.095 | 0.155 (2) | none, see below | 0.455 (24) |

For nfet, samples 8 and 24 write a rising D too slowly to capture it at the long offset of 320 us,
so their setup and rising clock-to-Q do not exist at this period. Sample 24 also fails a pattern
of the capture bench at 0.45 V with the drawn keepers.

The runs of the nominal write-margin searches are given in the table below.

| Candidate | Period | Runs (feedback factor, pass or fail) |
|---|---|---|
| tg | bench | x1 pass, x2 pass, x4 pass, x8 pass, x16 pass, x32 pass, x64 fail, x45.3 fail, x38.1 fail |
| tg | 4 x bench | x1 pass, x2 pass, x4 pass, x8 pass, x16 pass, x32 pass, x64 pass |
| nfet | bench | x1 pass, x2 pass, x4 fail, x2.83 pass, x3.36 pass |
| nfet | 4 x bench | x1 pass, x2 pass, x4 pass, x8 fail, x5.66 fail, x4.76 fail |

The tg failures at the bench period are failures of delay. An upsized feedback tristate loads the
latch inverters with its gates, and every sample that fails there captures every pattern at x64
once the period is four times longer. The nfet failures are failures of the write. They stay at
about the same factor when the period grows, and no sample passes at x64.

The lowest-VDD searches are given in the table below.

| Candidate | Search | Lowest VDD (V) | Failing VDD (V) | Runs |
|---|---|---|---|---|
| tg | nominal | 0.095 | 0.090 | 0.550 to 0.100 pass, 0.075 and 0.050 fail, 0.090 fail, 0.095 pass |
| tg | every sample | 0.155 | 0.150 | 0.550 to 0.175 pass, 0.150 to 0.050 fail, 0.165 to 0.155 pass |
| nfet | nominal | none | 0.325 | 0.550 to 0.350 pass, 0.325 to 0.125 fail, 0.100 pass, then stopped |
| nfet | every sample | 0.455 | 0.450 | 0.550 to 0.475 pass, 0.450 to 0.050 fail, 0.465 to 0.455 pass |

At its failing VDD the nominal tg also fails with four times the scaled period (4 wrong values at
0.090 V), so its limit is one of the latch and not of the period rule. The nominal nfet search
stopped with a non-monotonic response, since nfet fails from 0.325 V to 0.125 V and passes again at
0.100 V. At 0.325 V it also fails with four times the scaled period (8 wrong values). Over every
sample nfet fails at 0.450 V (seed 24), so it misses the specification's requirement that the
flops work at 0.45 V at the slow corner.

## 5. Choice

The transmission-gate latch with clocked feedback (tg) is chosen. Over the 30 samples it captures
every pattern down to 0.155 V, with setups of at most 169 us and a clock-to-Q of at most 145 us at
the 800 us bench period, and no upsizing of its feedback up to x64 fails a write. It is 10 sites
narrower in the estimate and has 44% of the CLK pin capacitance of the nfet-written latch, whose
slave stacks take CLK directly. The nfet-written latch is faster at nominal for a rising Q (40 us
against 84 us), but its write is ratioed against the keepers. Mismatch at ss makes that write
several times slower or lets it fail: two samples do not capture a rising D within 320 us, one
fails at 0.45 V with the drawn keepers, and over every sample it needs 0.455 V.

## 6. The sedff_1 fault

The planted fault of the specification upsizes the latch feedback inverter of sedff_1 until the
write fails at the slow corner. With the chosen latch it cannot fail. The feedback tristate is shut
by its clocked devices whenever the transmission gate writes the node, so the write never meets
it. The runs of section 4 show it. Upsized x64, the nominal flop and all 30 samples capture every
pattern at four times the bench period. The failures at x38 (nominal) and x16 (worst sample) at the
bench period come from the delay that the larger gates add, and they go away with a longer period,
so they are not the write failure that the fault names and depend on the bench's period.

The fault therefore stays on the pending list as a listed miss, with this section as its evidence.
The latch is not changed to catch it.

## 7. Checks against second runs

Two figures of the chosen latch are held by `tests/test_flops_built.py` against runs made another
way, as the table below gives.

| Figure | Study | Second run | Result |
|---|---|---|---|
| Lowest VDD at nominal | passes at 0.095 V, fails at 0.090 V | batch ngspice on a capture deck whose own control block reads Q and prints `errors = N`, at the study's scaled period | 0 errors at 0.095 V, 4 errors at 0.090 V |
| CLK pin capacitance | 1.485 fF | cgg, cgso and cgdo of each device on CLK from a model operating point (gate at VDD/2, drain and source at their rail), plus the 0.330 fF of wiring | 1.314 fF, the study 1.13 times higher, within the factor of 1.5 |

The hand value leaves out the Miller charge of the clock inverter's drain overlap, which accounts
for most of the difference.

## 8. Run time

The study was run as

```
OMP_NUM_THREADS=1 taskset -c 0,1 .venv/bin/python studies/flops/study.py
```

with the two candidates side by side as two processes on cores 0 and 1. The wall time was 1120 s.
The transients and operating points of each candidate are given in the table below.

| Candidate | Capture transients | Setup transients | Operating points | Time (s) |
|---|---|---|---|---|
| tg | 922 | 1914 | 101 | 1120 |
| nfet | 487 | 1883 | 101 | 718 |

The setup transients include one CLK charge run per sample. The samples' setup searches needed
1739 transients for tg and 1584 for nfet, about 9.7 and 8.8 per search. A search from the long
offset took 11.7 (tg) and 11 (nfet) at nominal, which would be about 2100 and 1980 over the
samples. The lowest VDD over every sample took 599 capture transients for tg (550 s) and 274 for
nfet, because a passing point runs all 31 circuits.

The unit tests of the study's own rules are in `tests/test_flops.py`, on cases in
`tests/cases/flops_*`.
