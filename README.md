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

## Results

Every figure below comes from the schematic, with junction areas and
estimated wire loads, run by `signoff`, except for `ota1`, `sc1` and
`sc1_bare`, which are drawn and simulated from their extracted layout
(`doc/layout.rst`). The run is named beside each figure.

RESULTS_TABLE

Rows that are not met, and parts of the specification not built yet, are in
`signoff/pending`, which `make test` prints.

## Tools

The project needs ngspice (45), Magic (8.3) for the drawn cells, the IHP
SG13G2 PDK under `PDK_ROOT`, Tcl 8.6 and GNU make, and the sign-off command
`signoff`, which is installed on the machine and is not part of this project.
`signoff` builds nothing. It runs the project's testbenches at the locked
corners and judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make sim` | the modulator transient at tt, with its figures |
| `make layout` | the drawn cells (`ota1`, `sc1`, `sc1_bare`) from their Magic scripts into `build/layout/` |
| `make test` | the measurement tests, the layouts, `signoff run` on every configuration in `signoff/`, then the pending list |
| `make blocks` | the clock generator and comparator checks at the four corners (no rows) |
| `make vt-sweep` | threshold and off current against channel length at tt and ff_hot |

`make test` is what CI runs (`.ci/run`).

## Documents

- `doc/design_review.rst`: the design review's findings and the run that covers each
- `doc/leakage.rst`: the leakage technique and the attempts on the leakage row
- `doc/layout.rst`: the drawn first integrator, its floorplan, matching and extracted figures
- `doc/failures/`: one note for each design failure met, with its cause and fix
