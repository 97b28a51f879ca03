# ishotdeltasigma

ishotdeltasigma is the measurement modulator of an automotive microcontroller's
precision channel. It reads a bridge or a thermocouple on an engine-bay board
and must hold 80 dB SNDR in a 146 Hz band at 125 °C. It is a second-order,
single-bit, discrete-time delta-sigma modulator in IHP SG13G2 with 1.2 V
sg13_lv devices, clocked at 150 kHz with an oversampling ratio of 512, followed
by a sinc3 decimator. Hot hold nodes leak, so every pass gate and every
current-carrying device on a high-impedance node has an off-state dummy beside
it, and each OTA's input pair has a dummy whose current is mirrored by four
into its tail.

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
| `reference` | rhigh divider for vcm and vcmi, cmim decoupling |
| `clockgen` | non-overlapping phases, delayed phases, complements, rstb |
| `ota1`, `ota2` | folded-cascode OTAs with PMOS input pairs and their leakage dummies |
| `sc1`, `sc1_bare` | first-integrator capacitors, switches, reset and dynamic CMFB; `sc1_bare` without dummies |
| `sc2` | second-integrator capacitors (Cs2, Cd2, Ci2), switches, reset, CMFB, dummies |
| `comparator` | StrongARM with decision lock, SR latch, reset-gated enable |
| `dacdrive` | DAC switch controls from the bit and phi2d |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | differential input, common mode VDD/2, full scale ±VDD |
| clk | in | 150 kHz, phase 1 while high |
| rst | in | reset, active high, released while clk is high |
| ibias | in | 2 µA into a diode-connected NMOS |
| bit | out | 1 for a positive decision, stable at the falling edge of clk |

`bias`, `ota1`, `sc1` and `sc1_bare` are drawn in Magic by the scripts in
`scripts/layout/`, and every row that uses them runs on their extracted
netlists.

The real-number loop model is `model/modulator_model.sv`, with its testbench
`model/model_tb.sv`. Its terms come from block simulations at each corner
(`scripts/model_blocks.tcl`, decks `benches/model_static.sp` and
`benches/model_charge.sp`), as `doc/model.rst` describes. The sinc3
decimator by 512 is `rtl/sinc3_decimator.sv`. Its testbenches are
`benches/decimator_tb.sv` and `benches/decimator_reset_tb.sv`, and its
OpenROAD flow set-up is in `flow/`.

## Results

Rows of the specification at the four corners. The first integrator is the
extracted layout, every other block its schematic. Each figure comes from
`signoff sim signoff/ishotdeltasigma.toml BENCH --corner CORNER` on the
committed sources, and the clean-clone CI run gives the same rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| ones, +0.25 FS | 0.595 to 0.655 | 0.633 | 0.633 | 0.625 | 0.625 | `modulator` |
| power (tt) | at most 75 µW | 22.1 | 18.3 | 19.9 | 27.6 | `modulator` |
| ota1_gain | at least 60 dB | 77.1 | 79.1 | 69.4 | 71.9 | `ota1_ac` |
| int1_pm | at least 55° | 86.6 | 87.2 | 86.9 | 86.4 | `int1_loop` |
| int1_cm_pm | at least 55° | 87.9 | 85.0 | 88.0 | 87.9 | `int1_loop` |
| int2_pm | at least 55° | 83.7 | 84.0 | 84.2 | 83.2 | `int2_loop` |
| int2_cm_pm | at least 55° | 83.7 | 81.1 | 83.9 | 84.3 | `int2_loop` |
| leak_ratio (ff_hot) | at least 10 | 0.692 | 0.504 | 0.626 | 0.891, unmet | `int1_leak` |
| leak_ratio_mismatch (ff_hot) | at least 10 | | | | 0.124 to 2.56, unmet | `int1_leak`, five samples |

Figures with no row. The five fractions, the latch flips and the OTA1 output
common mode at ss_cold, ss_hot and ff_hot come from design runs of the
`modulator` bench with all five inputs at every corner (`signoff sim`, the
sources of this landing but for the input list). CI runs the five inputs at
tt alone, because all twenty transients took CI over its CPU budget.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ones at -0.5, -0.25, 0, +0.5 FS | 0.258, 0.375, 0.508, 0.750 | 0.258, 0.383, 0.508, 0.750 | 0.258, 0.375, 0.508, 0.750 | 0.258, 0.383, 0.500, 0.750 |
| latch flips over the five inputs | 0 | 0 | 0 | 0 |
| OTA1 output common mode, counted cycles, V | 0.535 to 0.603 | 0.494 to 0.546 | 0.430 to 0.542 | 0.459 to 0.655 |
| OTA1 input noise, 1 to 146.5 Hz, µV rms | 7.58 | 6.75 | 9.27 | 8.60 |
| OTA1 input noise density at 1 Hz, µV/√Hz | 3.40 | 3.02 | 4.15 | 3.85 |
| summing nodes at the 1.5 FS DAC step, V | 0.231 to 0.693 | 0.217 to 0.635 | 0.167 to 0.579 | 0.140 to 0.680 |
| c2, d2 of the second integrator | 0.1499, 0.0449 | 0.1499, 0.0449 | 0.1499, 0.0449 | 0.1495, 0.0448 |

## Cost

The whole-modulator transient runs 132 clock cycles. The `modulator` bench
starts its five inputs at once, each as its own ngspice process with one
thread. ngspice's rusage on this machine reports elapsed time only, so the
bench takes each run's CPU time from the shell's `times` and its time points
from ngspice's `rusage tranpoints`. The figures below are the mean of the
five runs of each corner, run one corner at a time with three other
one-thread benches beside them on an 8-thread machine.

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
| `modulator` | 5 inputs at tt, +0.25 FS at the other 3 corners | about 8 min a transient |
| `int1_loop` | 4 corners | 2.2 to 3.0 min |
| `int2_loop` | 4 corners | 2.6 to 3.5 min |
| `ota1_ac` | 4 corners, and 4 more for the planted bias fault, and 4 in `int1` | 8 to 14 s |
| `int1_leak` | 4 corners with 5 mismatch samples each | 9 to 17 s |
| `vt_length` | 4 corners | about 2 s |
| `int1` DRC, LVS, extraction, planted layout fault | once | about 1 min |

The whole CI run (`.ci/run` on a clean clone of the commit that brought the
input list above, empty HOME, 8 threads, timed with `/usr/bin/time -v`) took
11 min 40 s of wall time and 87.8 CPU minutes, of which the eight modulator
transients took 7.8 to 8.2 CPU minutes each. The same run with all twenty
transients had taken 29 min and 228 CPU minutes.

Rows that are not met, and parts of the specification not built yet, are in
`signoff/pending`, which `make test` prints.

## Tools

The project needs ngspice (45), Magic (8.3) for the drawn cells, the IHP
SG13G2 PDK under `PDK_ROOT`, Tcl 8.6 with tcllib, GNU make, Icarus Verilog
(13) for the model and the decimator, Yosys with its built-in slang reader and
OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` for the decimator's
flow, Python 3 with numpy and scipy for the spectra, and the sign-off command
`signoff`, which is installed on the machine and is not part of this project.
numpy comes with the machine image. `.ci/run` installs scipy 1.16.3 from the
Python registry into the `python3` that the scripts run. `make plots` also
needs matplotlib (3.10.3 was used), which CI does not install.
`signoff` builds nothing. It runs the project's testbenches at the locked
corners and judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make sim` | the five modulator transients at tt, with their figures |
| `make layout` | the drawn cells (`bias`, `ota1`, `sc1`, `sc1_bare`) from their Magic scripts into `build/layout/` |
| `make test` | the measurement tests, the layouts, `signoff run` on every configuration in `signoff/`, then the pending list |
| `make blocks` | the clock generator and comparator checks at the four corners (no rows) |
| `make crossings` | each block's shortest benches at four corners outside the specification (no rows, not in CI) |
| `make vt-sweep` | threshold and off current against channel length at tt and ff_hot |
| `make plots` | the model bench at ss_hot, SNDR against input level, and the datasheet's curves in `doc/plots/` (not in CI) |

`make test` is what CI runs (`.ci/run`).

## Documents

- `doc/datasheet.rst`: the datasheet, for a designer who integrates the block
- `doc/model.rst`: the loop model, where each of its terms comes from, and its figures
- `doc/design_review.rst`: the design review's findings and the run that covers each
- `doc/leakage.rst`: the leakage technique and the attempts on the leakage row
- `doc/layout.rst`: the drawn first integrator, its floorplan, matching and extracted figures
- `doc/corners.rst`: the block benches at the corner crossings
- `doc/failures/`: one note for each design failure met, with its cause and fix
