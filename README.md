# ishotdeltasigma

ishotdeltasigma is the measurement modulator of an automotive microcontroller's
precision channel. It reads a bridge or a thermocouple on an engine-bay board
and must hold 80 dB SNDR in a 146 Hz band at 125 °C. It is a second-order,
single-bit, discrete-time delta-sigma modulator in IHP SG13G2 with 1.2 V
sg13_lv devices, clocked at 150 kHz with an oversampling ratio of 512, followed
by a sinc3 decimator. Hot hold nodes leak, so every pass gate and every
current-carrying device on a high-impedance node has an off-state dummy beside
it. Each OTA's input pair has a sense dummy: ota2 mirrors its current by four
into the tail, and ota1 divides it by four. On the sampling plates a leakage
twin does this actively: an off copy of each DAC switch sits on a node that a
follower holds at the input's voltage, and a mirror returns the copy's
current to the plate.

```
            +--------+     +--------+     +------------+
 inp, inn --| sc1 +  |--y1-| sc2 +  |--y2-| comparator |--+-- bit
            |  ota1  |     |  ota2  |     +------------+  |
            +--------+     +--------+            ^        |
               ^  ^           ^  ^               | phi1   |
               |  +-----------|--+---- dacdrive -|--------+
               |   DAC plates |                  |
  clk, rst ----+-- clockgen --+------------------+
  ibias -------- bias ----> vb* to both OTAs
                 reference -> vcm = VDD/2, vcmi = 0.4 VDD
```

The loop is a cascade of two delaying integrators with feedback from the bit
to both (y1 += 0.15 (u - v), y2 += 0.15 y1 - 0.045 v, v = sign y2). Full
scale is the supply, differential, because the DAC plates switch between the
rails. Clock and bias current (2 µA) come from the bench.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason
for each size beside its devices. `cells/modulator.spice` is the parent that
the testbenches include.

| Cell | Contents |
|---|---|
| `bias` | mirrors of the 2 µA bench current, cascode bias voltages |
| `reference` | rhigh divider for vcm, vcmi and vlift (0.1 VDD), cmim decoupling |
| `clockgen` | non-overlapping phases, delayed phases, complements, rstb |
| `ota1`, `ota2` | folded-cascode OTAs with PMOS input pairs and their leakage dummies |
| `sc1`, `sc1_bare` | first-integrator capacitors, switches, reset and dynamic CMFB, and the leakage twin of each sampling plate; `sc1_bare` without dummies or twin |
| `sc2` | second-integrator capacitors (Cs2, Cd2, Ci2), switches, reset, CMFB, dummies |
| `comparator` | StrongARM, SR latch that holds the bit, reset-gated enable |
| `dacdrive` | DAC switch controls from the bit and phi2d |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | differential input, common mode VDD/2, full scale ±VDD |
| clk | in | 150 kHz, phase 1 while high |
| rst | in | reset, active high, released while clk is high |
| ibias | in | 2 µA into a diode-connected NMOS |
| bit | out | 1 for a positive decision, stable at the falling edge of clk |

Every cell of the core is drawn in Magic by its script in
`scripts/layout/`, and every row runs on the extracted netlists.

The real-number loop model is `model/modulator_model.sv`, with its testbench
`model/model_tb.sv`. Its terms come from block simulations at each corner
(`scripts/model_blocks.tcl`, decks `benches/model_static.sp` and
`benches/model_charge.sp`), as `doc/model.rst` describes. The sinc3
decimator by 512 is `rtl/sinc3_decimator.sv`. Its testbenches are
`benches/decimator_tb.sv` and `benches/decimator_reset_tb.sv`, and its
OpenROAD flow set-up is in `flow/`.

## Results

Rows of the specification at the four corners, from the clean-clone CI run
of commit 5b87e2d (`signoff run`, `build/signoff/ishotdeltasigma/spec/values.csv`).
Every cell of the core is its extracted layout, and signoff's table says
"met" for every row that is met, with no row met on the schematic alone.
`signoff sim signoff/ishotdeltasigma.toml BENCH --corner CORNER` gives the
same figures. The source column says whether a figure comes from the
transistors or from the model.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| ones, +0.25 FS | 0.595 to 0.655 | 0.633 | 0.625 | 0.625 | 0.625 | transistors | `modulator` |
| power (tt) | at most 75 µW | 22.4 | 18.5 | 20.1 | 28.2 | transistors | `modulator` |
| ota1_gain | at least 60 dB | 77.1 | 79.1 | 69.4 | 71.9 | transistors | `ota1_ac` |
| int1_pm | at least 55° | 86.4 | 87.4 | 86.9 | 86.2 | transistors | `int1_loop` |
| int1_cm_pm | at least 55° | 88.1 | 85.8 | 88.3 | 88.1 | transistors | `int1_loop` |
| int2_pm | at least 55° | 84.7 | 84.9 | 85.0 | 84.5 | transistors | `int2_loop` |
| int2_cm_pm | at least 55° | 85.7 | 82.6 | 86.0 | 87.0 | transistors | `int2_loop` |
| leak_ratio (ff_hot) | at least 10 | | | | 1515 | transistors | `int1_leak` |
| leak_ratio_mismatch (ff_hot) | at least 10 | | | | 0.081 to 7.36, out of reach | transistors | `int1_leak`, five samples |
| twin_pm | at least 55° | 88.7 | no DC operating point, open | 81.0 | 62.2 | transistors | `twin_loop` |
| sndr, -6 dBFS | at least 80 dB | 92.4 | 93.3 | 89.1 | 92.6 | model | `model` |
| sndr_stretch | at least 88 dB (stretch) | 92.4 | 93.3 | 89.1 | 92.6 | model | `model` |
| sndr_chop, chopped mode (project's own stretch row and goal, not locked) | at least 91 dB | 95.0 | 97.5 | 91.7 | 95.8 | model | `model` |
| model_agreement | at most 0.03 | 0 | 0 | 0 | 0 | model and transistors | `modulator` |
| decimator_bench | 0 failures | 0 of 509 words | | | | RTL and model | `decimator` |
| decimator_reset | 0 unknown outputs | 0 | | | | RTL | `decimator` |
| flow_violations | 0 | 0 | | | | routed decimator | `decimator_flow` |
| slack_slow | at least 0 ns | 0.364 (hold) | | | | routed decimator | `decimator_flow` |
| slack_fast | at least 0 ns | 0.112 (hold) | | | | routed decimator | `decimator_flow` |

At tt, model_agreement covers all five inputs. At the other corners CI
runs +0.25 FS alone, so it compares one input there. The leakage twin's
followers, floors and offsets at every corner are in `doc/leakage.rst`. The
decimator's setup slack is 3328 ns at the slow corner and 3331 ns at the
fast one. Routed, the decimator has 1978 cells in 29,831 µm².

The chopped mode is so far in the loop model alone. The model multiplies
OTA1's noise sequence and offset term by the chop sign and takes both chopper
states' offsets from the plain charge run, and the chopper switches are not
yet in the modulator (see `signoff/pending`). In the same CI run the model's
in-band noise estimates are 9.6, 8.5, 11.5 and 11.0 µV in the plain mode and
5.9, 5.2, 6.8 and 6.8 µV chopped (tt, ss_cold, ss_hot, ff_hot), and its
third harmonic at -6 dBFS is -99.1, -106.3, -93.5 and -102.2 dBc.

Figures with no row. The five fractions, the latch flips, the model's
fractions and the OTA1 output common mode at ss_cold, ss_hot and ff_hot come
from design runs of the `modulator` bench with all five inputs at every
corner (`signoff sim`, the sources of commit 3c3a9d5 but for the input
list), before the leakage twin and the mirrored sc1. CI runs the five inputs
at tt alone, because all twenty transients took CI over its CPU budget. The
model's noise figures are estimates from .noise plus kT/C (`model` bench,
CI run of e4052a7). The first integrator's growth per period (state1 of the
model's fit) is from the CI run of 069ef3b, and before the halves of sc1
were separated from design runs of the same bench on commit fff3c3f.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ones at -0.5, -0.25, 0, +0.5 FS | 0.258, 0.375, 0.508, 0.750 | 0.258, 0.383, 0.508, 0.750 | 0.258, 0.375, 0.508, 0.750 | 0.258, 0.383, 0.500, 0.750 |
| latch flips over the five inputs | 0 | 0 | 0 | 0 |
| OTA1 output common mode, counted cycles, V | 0.535 to 0.603 | 0.494 to 0.546 | 0.430 to 0.542 | 0.459 to 0.655 |
| OTA1 input noise, 1 to 146.5 Hz, µV rms | 7.58 | 6.75 | 9.27 | 8.60 |
| OTA1 input noise density at 1 Hz, µV/√Hz | 3.40 | 3.02 | 4.15 | 3.85 |
| summing nodes at the 1.5 FS DAC step, V (CI run of 069ef3b) | 0.202 to 0.726 | 0.192 to 0.664 | 0.144 to 0.604 | 0.106 to 0.716 |
| c2, d2 of the second integrator | 0.1499, 0.0449 | 0.1499, 0.0449 | 0.1499, 0.0449 | 0.1495, 0.0448 |
| model's ones at the same five inputs, no noise | 0.258, 0.383, 0.508, 0.633, 0.750 | 0.258, 0.383, 0.508, 0.633, 0.750 | 0.258, 0.375, 0.508, 0.625, 0.750 | 0.258, 0.383, 0.500, 0.625, 0.750 |
| model noise in band: kT/C, OTA1, total, µV rms | 4.65, 8.40, 9.59 | 4.10, 7.45, 8.50 | 5.35, 10.17, 11.49 | 5.35, 9.56, 10.96 |
| first integrator state1 per period, before | 8.1e-4 ± 1.6e-5 | 7.5e-4 ± 1.2e-5 | 9.6e-4 ± 2.3e-4 | 1.05e-3 ± 2.2e-4 |
| first integrator state1 per period, after | 2.0e-5 ± 1.4e-5 | -2.0e-5 ± 3.2e-5 | 2.0e-4 ± 2.0e-4 | 4.9e-5 ± 1.4e-4 |

Planted faults, each a patch in `tests/faults/` that `signoff` applies to a
copy (CI run of 069ef3b):

| Patch | What it does | Caught by |
|---|---|---|
| `bias_vbpc_diode_inverted` | the vbpc diode of `bias` drawn and netlisted with W and L exchanged | `ota1_gain`, 55.8 dB at ss_hot |
| `int1_dummy_drain_open` | the NMOS output dummies of ota1 with their drains left off outp and outn in the layout | `lvs:ota1` in `int1` |
| `sc2_cd2_half_area` | Cd2 of the second integrator at half its area, in the schematic and the layout | `sndr`, -1.0 to 66.3 dB (before `sc2` was drawn) |
| `decimator_comb_wrong_delay` | the second comb subtracts the first comb's delay register | `decimator_bench`, 509 of 509 words |

## Cost

The whole-modulator transient runs 132 clock cycles. The `modulator` bench
starts its five inputs at once, each as its own ngspice process with one
thread. ngspice's rusage on this machine reports elapsed time only, so the
bench takes each run's CPU time from the shell's `times` and its time points
from ngspice's `rusage tranpoints`. The figures below are the mean of the
five runs of each corner, run one corner at a time with three other
one-thread benches beside them on an 8-thread machine, before the leakage
twin. With it, single schematic runs alone took 517 points a cycle and
7.36 CPU minutes at ff_hot, and 560 and 7.88 at ss_cold.

| Corner | Time points per cycle | ms per point | CPU minutes per transient |
|---|---|---|---|
| tt | 563 | 6.58 | 8.15 |
| ss_cold | 561 | 6.49 | 8.01 |
| ss_hot | 560 | 6.47 | 7.97 |
| ff_hot | 548 | 6.82 | 8.23 |

That is about twice the plan's 4 CPU minutes. Each clock edge switches four
phase nets and the comparator, which take about 300 time points a cycle, and
the 50 ns step limit gives another 130 in the quiet part of each cycle. A
longer step limit made latches flip (see *Modulator transient far over its
CPU budget* among the design failures). A clean-clone CI run with all
twenty transients took 228 CPU minutes, more than a two-core machine can
give it, so the bench now runs the five inputs at tt only.

| Bench | Runs in CI | CPU each |
|---|---|---|
| `modulator` | 5 inputs at tt, +0.25 FS at the other 3 corners, each corner with the model's block simulations | 9.2 to 9.4 min a transient run alone, 10.3 to 10.8 in CI (every cell extracted); block simulations 4 to 5 min |
| `model` | 4 corners, and 4 more for the planted Cd2 fault | static deck 11 to 19 s, charge run 2.9 min alone and 4.1 to 4.5 in CI, model and spectrum about 10 s |
| `int1_loop` | 4 corners | 4.7 min at tt alone (2.2 to 3.0 before the leakage twin) |
| `int2_loop` | 4 corners, and in `int2` its loop margins alone (`scripts/loop_margins.tcl`, no transient copy) at 4 corners | 2.6 to 3.5 min; margins alone about 1 min |
| `ota1_ac` | 4 corners, and 4 more for the planted bias fault, and 4 in `int1` | 8 to 14 s |
| `int1_leak` | 4 corners, ff_hot with 5 mismatch samples | 28 s at ff_hot with its samples |
| `twin_loop` | 4 corners | 5 to 10 s |
| `decimator` | once, and once more for the planted comb fault | 7 to 10 s |
| `decimator_flow` | once | 6.6 min (4 min of wall time, two threads) |
| `int1` DRC, LVS, extraction, planted layout fault | once | about 1 min |

With every cell drawn and the breakpoint source of *Latch flips at clock
edges without a breakpoint* in the deck, one transient takes 9.2 to 9.4 CPU
minutes alone at the four corners (560 to 580 points a cycle) and 10.3 to
10.8 in the clean-clone CI run of commit 216c9ab, where the whole
CI took 195.2 CPU minutes (194.3 user, 0.9 system) and 33 min 42 s of wall
time on 8 threads (`/usr/bin/time`, empty HOME), just within its 200. The
clean-clone CI run of commit 5b87e2d, with the same transient deck and the
same extracted cells, took 257.6 CPU minutes (256.4 user, 1.1 system) and
41 min 32 s of wall time, over the budget. Its transients took 14.9 to 15.4
CPU minutes each, half as much again as in the run of 216c9ab, and a bench
deck that had taken 9.2 CPU minutes alone took 10.9 on the same day with
three other runs beside it, so the machine itself ran slower. The int2
configuration's loop margins alone saved about 8 CPU minutes in that run
(4.1 CPU minutes for its four corners in a design run of `signoff run signoff/int2.toml --only spec`, against about 12 before). The counts and
every trial on the way are in *Modulator transient far over its CPU budget*.

Rows that are not met, and parts of the specification not built yet, are in
`signoff/pending`, which `make test` prints.

## Tools

The project needs ngspice (45), Magic (8.3) for the drawn cells, the IHP
SG13G2 PDK under `PDK_ROOT`, Tcl 8.6 with tcllib, GNU make, Icarus Verilog
(13) for the model and the decimator, Yosys with its built-in slang reader and
OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` for the decimator's
flow, Python 3 with numpy and scipy for the spectra, and the sign-off command
`signoff`, which is installed on the machine and is not part of this project.
numpy comes with the machine image. `make python-packages`, which `make test`
and `make plots` run first, installs scipy 1.16.3 from the Python registry into
the `python3` that the scripts run when it is missing. `make plots` also
needs matplotlib (3.10.3 was used), which CI does not install.
`signoff` builds nothing. It runs the project's testbenches at the locked
corners and judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make sim` | the layouts, then the five modulator transients at tt, with their figures |
| `make layout` | the drawn cells from their Magic scripts into `build/layout/` |
| `make test` | installs the pinned scipy if it is missing, then the measurement tests, the layouts, `signoff run` on every configuration in `signoff/`, and the pending list |
| `make blocks` | the clock generator and comparator checks at the four corners (no rows) |
| `make crossings` | each block's shortest benches at four corners outside the specification (no rows, not in CI) |
| `make vt-sweep` | threshold and off current against channel length at tt and ff_hot |
| `make plots` | the model bench at ss_hot, SNDR against input level, and the datasheet's curves in `doc/plots/` (not in CI) |
| `make hd3-mend` | the model bench at ss_hot, ff_hot and tt, each followed by the third harmonic with y1's swing scaled down or OTA1's gain held wider, into `doc/plots/hd3_mend_*.csv` (not in CI) |

`make test` is what CI runs (`.ci/run`).

## Documents

- `doc/datasheet.rst`: the datasheet, for a designer who integrates the block
- `doc/model.rst`: the loop model, where each of its terms comes from, and its figures
- `doc/design_review.rst`: the design review's findings and the run that covers each
- `doc/leakage.rst`: the leakage technique and the attempts on the leakage row
- `doc/layout.rst`: the drawn cells, their floorplans, matching and extracted figures
- `doc/corners.rst`: the block benches at the corner crossings
- `doc/failures/`: one note for each design failure met, with its cause and fix
