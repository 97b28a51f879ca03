Leakage on the hold nodes
=========================

Design
------

At 125 C the off switches around the integrators leak enough to move the
sampled charge. The sampling plates of sc1 carry a leakage twin (attempt 4
below): every DAC switch on a plate has an off copy on a node that a
follower holds at the plate's voltage, and a mirror returns the copy's
current to the plate. Every other pass device on a hold node gets an
off-state dummy beside it, of the opposite type and with its drain on the
same node. A PMOS dummy (gate and well at vdd) sits beside each NMOS switch,
and an NMOS dummy (gate and body at vss) beside each PMOS switch. In sc1 the
dummy's source sits on the node too, so it carries junction current only
(attempt 2 below). In sc2 the source goes to the gate's rail (attempt 1).
The NMOS switch's drain junction takes current out of the node and the PMOS
dummy's junction puts it back, and the other pair works the same way in
reverse.

The hold nodes in sc1 and where their dummies sit (sc2 uses the same scheme
on its Cs2 and Cd2 plates, its top plates and its summing nodes):

.. list-table::
   :header-rows: 1

   * - Node
     - Switches on it
     - Dummies
   * - sampling plate (platep, platen)
     - input transmission gate (phi1d), DAC PMOS to vdd, DAC NMOS to vss
     - none on the plate; the leakage twin copies the two DAC switches and
       the input gate's drains
   * - top plate of Cs1
     - NMOS to vcmi (phi1), transmission gate to the summing node (phi2)
     - one beside each device, three per plate
   * - summing node (sump, sumn)
     - transmission gate from the top plate, reset equaliser between the
       halves, reset NMOS to vcmi
     - one beside each device, five per node

A transmission gate whose two terminals are both hold nodes (top plate to
summing node, and the reset equaliser between sump and sumn) gets four
dummies, two on each side. The outputs are driven by the OTA and carry no
dummies. Neither does cmc (see *Leakage dummies on cmc* among the design
failures).

The dummies are sized so that the bottom (area) junction currents cancel at
ff_hot. The models give 27.8 fA/um^2 for the NMOS drain and 32.1 fA/um^2 for
the PMOS drain at 0.66 V of reverse bias, so a PMOS dummy is 0.865 times the
width of its NMOS partner and an NMOS dummy 1.156 times the width of its PMOS
partner, with the same 0.3 um diffusion and 0.15 um at least. Dummies use the
switch lengths of their type (NMOS 0.13 um, PMOS 0.25 um).

The models also carry a gate-edge junction current, which depends only on
the width. At ff_hot it is 0.30 pA/um for NMOS and 75 pA/um for PMOS, far
above the area term. Cancelling it would need a PMOS dummy 1/250 of its
partner's width, below the minimum, and an NMOS dummy 250 times its partner's
width, so the sizing above leaves it alone. Both are small next to channel
currents anyway (below).

Threshold and off current against length
-----------------------------------------

The testbench vt_length finds the constant-current threshold (100 nA x W/L,
\|Vds\| = 50 mV, W = 10 um) and the off current per um of width (Vgs = 0,
\|Vds\| = VDD/2) of sg13_lv_nmos and sg13_lv_pmos. The table comes from
``signoff sim signoff/ishotdeltasigma.toml vt_length`` at tt and at ff_hot,
schematic models.

.. list-table:: tt (1.2 V, 27 C)
   :header-rows: 1

   * - L (um)
     - Vtn (V)
     - Vtp (V)
     - NMOS off (nA/um)
     - PMOS off (nA/um)
   * - 0.13
     - 0.410
     - -0.448
     - 0.038
     - 0.019
   * - 0.15
     - 0.379
     - -0.440
     - 0.057
     - 0.013
   * - 0.18
     - 0.343
     - -0.429
     - 0.099
     - 0.0096
   * - 0.25
     - 0.292
     - -0.411
     - 0.21
     - 0.0063
   * - 0.35
     - 0.255
     - -0.397
     - 0.35
     - 0.0046
   * - 0.5
     - 0.227
     - -0.385
     - 0.47
     - 0.0034
   * - 1
     - 0.192
     - -0.371
     - 0.55
     - 0.0021
   * - 2
     - 0.169
     - -0.364
     - 0.49
     - 0.0012
   * - 5
     - 0.148
     - -0.361
     - 0.34
     - 0.00067
   * - 10
     - 0.135
     - -0.360
     - 0.24
     - 0.00046

.. list-table:: ff_hot (1.32 V, 125 C)
   :header-rows: 1

   * - L (um)
     - Vtn (V)
     - Vtp (V)
     - NMOS off (nA/um)
     - PMOS off (nA/um)
   * - 0.13
     - 0.281
     - -0.297
     - 8.5
     - 7.4
   * - 0.15
     - 0.248
     - -0.301
     - 13.0
     - 4.7
   * - 0.18
     - 0.210
     - -0.298
     - 21.3
     - 3.2
   * - 0.25
     - 0.158
     - -0.288
     - 38.9
     - 2.0
   * - 0.35
     - 0.122
     - -0.277
     - 53.6
     - 1.5
   * - 0.5
     - 0.097
     - -0.267
     - 60.5
     - 1.1
   * - 1
     - 0.065
     - -0.254
     - 53.3
     - 0.68
   * - 2
     - 0.046
     - -0.248
     - 36.8
     - 0.41
   * - 5
     - 0.030
     - -0.244
     - 19.3
     - 0.22
   * - 10
     - 0.020
     - -0.244
     - 11.3
     - 0.15

The NMOS threshold falls steadily with length, so a long NMOS leaks more, up
to seven times the 0.13 um figure at ff_hot. The PMOS threshold falls only a
little and its off current drops with length.

Consequence for switch lengths
------------------------------

Every NMOS switch on a hold node is drawn at 0.13 um. PMOS switches are
drawn at 0.25 um, where the off current at ff_hot is a quarter of the 0.13 um
figure and the threshold is lower (0.495 V against 0.563 V at ss_cold), which
helps the transmission gates at mid-supply. For example, the sc1 input gate
(NMOS 1.5 um, PMOS 2 um) has at most 49 kOhm at ss_cold between 0.4 and
0.7 V, where an all-0.13 um gate of the same widths has 88 kOhm.

Note that the table is the rail-referenced case, with the gate at the
source. A pass switch on a mid-supply node has its gate 0.3 to 1 V below its
source and drain when off and leaks far less. The devices that see Vgs = 0
are the DAC switches and the dummies themselves.

Attempt 1: rail-tied dummies
----------------------------

Attempt 1 is the scheme above with rail-tied dummies, as sc2 still has it. One sampling plate, with the
same arrangement on platen:

::

                    phi1d / phi1db                       dacp_vdd_b
     inp ----------[ TG  N 1.5/0.13, P 2/0.25 ]----+----[ P 0.3/0.25 ]---- vdd
                                                   |
                                                   +----[ N 0.15/0.13 ]--- vss
                                                   |      dacp_vss
     vdd ---[ P 1.3/0.25   beside TG NMOS  ]-------+
     vss ---[ N 2.31/0.13  beside TG PMOS  ]-------+
     vss ---[ N 0.35/0.13  beside DAC PMOS ]-------+
     vdd ---[ P 0.15/0.25  beside DAC NMOS ]-------+
                                                   |
                                                 platep ---| Cs1 |--- top plate

The testbench int1_leak holds both plates of sc1 and of sc1_bare (sc1 with
every dummy left out) at 0.5 FS (VDD/2 + VDD/4 and VDD/2 - VDD/4) for one
hold phase (3.3333 us) with every plate switch off, the inputs at the same
voltages through 1 kOhm and the top plates starting at vcmi. It writes the
current of each plate's holding source. The charges below are trapezoidal
integrals of those currents over the hold, computed with a short script of
our own from the leak.txt of each run, and they agree with the project's
post script. A negative charge means the source fed the plate, so the plate
leaked towards vss. Runs are ``signoff sim signoff/ishotdeltasigma.toml
int1_leak`` at each corner, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - sc1 Qp (fC)
     - sc1 Qn (fC)
     - sc1 Qp - Qn (fC)
     - sc1_bare Qp (fC)
     - sc1_bare Qn (fC)
     - sc1_bare Qp - Qn (fC)
     - leak_ratio
   * - ff_hot
     - -62.9
     - -29.3
     - -33.6
     - -1.75
     - +1.41
     - -3.15
     - 0.094
   * - tt
     - -0.330
     - -0.098
     - -0.232
     - -0.0117
     - +0.0076
     - -0.0194
     - 0.083

The row asks for a leak_ratio of at least 10 at ff_hot. The other corners
run as well (ss_hot 0.28, ss_cold 0.50), and the five mismatch samples at
ff_hot give 0.014 to 0.14.

The dummies make the differential leakage ten times worse, which is what we
expected. A rail-tied dummy has Vgs = 0 and its drain current grows with the
node voltage in the same direction as its partner's, so it adds conductance
of the same sign instead of cancelling. Beside the DAC switches it is simply
a second copy of the opposite DAC switch. Beside the input gate it is worse,
because the gate itself has no voltage across it in the hold and leaks only
through its junctions. In an operating point of the plate devices alone at
ff_hot (a scratch run), the NMOS dummy beside the input PMOS carries 15.9 nA
from platep (0.99 V) and 8.1 nA from platen (0.33 V), while the PMOS it sits
beside carries 0.08 nA. The junction currents that the sizing cancels are
four or more orders of magnitude below these channel currents, so attempt 1
gives a ratio of 1 or less at every corner, as the analysis predicted.

The dummies also cost a little in normal operation. With a behavioural OTA
at ff_hot in our own scratch runs, a1 came out 0.1493 against 0.1500 without
dummies, which we put down to the signal-dependent dummy currents on the
plates and the top plates.

Attempt 2: dummies that carry junction current only
---------------------------------------------------

Attempt 1 fails because a rail-tied dummy is a second off transistor with
Vgs = 0, and its channel current swamps the junction current it was sized
for. In attempt 2 every dummy in sc1 has its source on the same node as its
drain, as the OTA tail sense device has. The gate stays at the off rail
(vss for NMOS, vdd for PMOS) and the body at its rail. With Vds = 0 the
channel carries nothing, and the dummy contributes the junction current of
both its diffusions. Both diffusions now collect, so each dummy is half the
width of its attempt 1 counterpart (0.15 um at least) to keep the area
junction currents cancelled at ff_hot.

Runs are ``signoff sim`` of int1_leak on a scratch copy of the cells with
the attempt 2 sc1 (schematic), nominal and the five fixed-seed mismatch
samples of the row.

.. list-table::
   :header-rows: 1

   * - Corner
     - sc1_bare Qp - Qn (fC)
     - sc1 Qp - Qn (fC)
     - leak_ratio
   * - ff_hot, nominal
     - -3.15
     - -3.57
     - 0.884
   * - ff_hot, five samples
     - -4.67 to +3.19
     - -15.6 to +7.77
     - 0.034 to 1.30
   * - tt, nominal
     - -0.0093
     - -0.0143
     - 0.649

The ratio rises tenfold over attempt 1 (0.094 at ff_hot, and 0.070 at tt
from the same day's run of the sc1 of attempt 1), and it sits just below 1,
where the analysis puts every passive dummy.

Attempt 2 was what sc1 held until the twin came in, and its dummies stay on
the top plates and summing nodes. With it, and with the first integrator
extracted, the modulator bench at tt gives a ones fraction of 0.633 at
+0.25 FS and 22.1 uW, against 0.633 and 22.0 uW for attempt 1 in the first
cut, with no latch flips at any of the five inputs. In a comparison of our
own, the counted bits at +0.25 FS equal those of the loop equations for the
first 44 cycles. After that the sequence takes a different path with the
same count of ones, which the small coefficient errors of the extracted
integrator can explain. The model will have to carry them.

Attempt 3: junction dummy size
------------------------------

A junction-only dummy is still passive. An NMOS drain junction takes more
current out of the node as the node rises, and a PMOS drain junction in a
well at vdd puts less current in, so both add conductance of the sign that
the node already has. If this holds, the ratio can only fall as the dummies
grow, and its best value is the 1 of no dummies at all. Attempt 3 tests this
by scaling every attempt 2 dummy width by 0, 1 and 2 (0.15 um at least, same
runs as above).

.. list-table::
   :header-rows: 1

   * - Width against attempt 2
     - leak_ratio ff_hot
     - leak_ratio tt
   * - 0 (no dummies)
     - 1.000
     - 1.000
   * - 1
     - 0.884
     - 0.649
   * - 2
     - 0.787
     - 0.478

At twice the width the five samples at ff_hot give 0.036 to 1.67. The ratio
falls with size, as predicted.

A schematic modulator transient at tt with the doubled dummies (a scratch
run with chgtol=1e-15, before the layout) gave 0.633 and 22.0 uW, no latch
flips, and the counted bits of the loop equations for all 128 cycles.

What the three attempts showed
------------------------------

The differential charge of the row is the part of the leakage that follows
the held voltage. Every off transistor and every junction on the plate adds
conductance of the same sign, so no passive dummy, rail-tied or
junction-only, can reduce it, and the ratio stays at or below 1. The bare
plate's own differential charge comes mostly from the channel currents of
the DAC switches at Vgs = 0, which a compensation must return to the plate
with the opposite sign. The records of the three attempts, each with its
five mismatch samples, are *Leakage ratio with rail-tied dummies*, *Leakage
ratio with junction-only dummies* and *Leakage ratio against the size of the
junction-only dummies* among the design failures.

Attempt 4: the leakage twin
---------------------------

Each DAC switch of a plate has an off copy of the same type, width and
length beside it, with gate, source and body at that switch's rail, but
with its drain on a twin node instead of the plate. A follower holds each
twin node at the plate's voltage, so the copy carries the switch's current.
The follower's output stack is the only other device that drives the twin
node, so in steady state it carries exactly that current, and a second stack
on the same gate (the copy stack) returns it to the plate. The down twin node
holds the copy of the DAC NMOS and its follower drives PMOS stacks from vdd.
The up twin node holds the copy of the DAC PMOS and its follower drives NMOS
stacks to vlift. Beside each copy sits a junction copy of the input gate's
drain of the same type, with source and drain on the twin node, so that the
input gate's junction current is returned as well.

.. list-table:: Leakage twin of one plate (sc1 has two, and sc1_bare none)
   :header-rows: 1

   * - Part
     - Devices
     - Sizes (um)
   * - copies and junction copies
     - xdac_down_dummy, xdac_up_dummy, xin_n_dummy, xin_p_dummy
     - 0.15/0.13, 0.3/0.25, 0.75/0.13, 1/0.25
   * - twin node capacitors
     - xtwin_down_cap, xtwin_up_cap
     - 0.5 pF cmim each
   * - reference hold
     - transmission gate (phi1d), 0.5 pF cmim
     - 0.15/0.13 and 0.15/0.25
   * - down follower
     - PMOS output and copy stacks, each through an always-on NMOS; OTA with
       NMOS inputs and PMOS mirror, 30 nA tail from vbn
     - stacks 2 x 0.15/4, inputs 1/2, mirror 0.15/0.25, tail 0.32/10
   * - up follower
     - NMOS output and copy stacks to vlift; output path through an always-on
       NMOS and a reset switch to the input; copy path to the plate, or in
       phase 2 to the input; OTA with PMOS inputs and NMOS mirror
     - stacks 2 x 0.15/0.13, switches 0.15/0.13, inputs 1/2, mirror
       0.15/0.13, tail 1/10
   * - shared bias
     - NMOS from vbn into a PMOS diode for the up followers' tails
     - 0.32/10 and 1/10

The plan was built as the architecture describes it, with the changes below,
each found in a run and each with its note among the design failures. A
fresh review of the changes is in *Design review findings*.

- The NMOS stacks have their sources on vlift, 0.1 VDD from a tap of the
  reference divider. Two stacked minimum NMOS on vss still carried 0.57 of
  the PMOS copy's current at ff_hot.
- Each follower's reference is the input terminal, held by a transmission
  gate while phi1d is high, not the plate. A follower that tracks the plate
  must be frozen while the plate sits at a rail, and a frozen gate drifts by
  volts in a phase at 125 C (*Leakage twin frozen by holding its gates*).
  The input terminal itself carries the plate's charging spike at the start
  of phase 1 (*Leakage twin reference disturbed at the start of phase 1*).
- The up copy's current goes to the input in phase 2, because a plate below
  vlift makes the copy conduct backwards (*Leakage twin copy conducting
  backwards into the plate*).
- The junction copies of the input gate (*Leakage twin left the input
  gate's junctions on the plate*).
- The down follower has no PMOS switches in its paths (*Leakage twin down
  follower lost at ss_hot to PMOS switch junctions*).
- The junction-only dummies of attempt 2 left the plates.

Figures
~~~~~~~

From ``signoff sim signoff/ishotdeltasigma.toml int1_leak --corner CORNER``
and ``twin_loop`` on the extracted layout (``bias``, ``ota1``, ``sc1`` and
``sc1_bare`` as drawn), sources of commit 6237b26. The offsets are the twin node against its plate, at 0.75 VDD
(p) and 0.25 VDD (n). Each floor is the output stack's current with its gate
at the off rail, over its copy's current, both at the plate's hold voltage.

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - leak_ratio
     - 5.47
     - 0.004 (not settled)
     - 362
     - 1516
   * - offsets down p, up p, down n, up n (mV)
     - 10.3, -4.5, 7.0, -5.0
     - -206, -778, 160, -241 (not settled)
     - 13.0, -1.3, 13.4, -0.6
     - -2.1, 2.5, -0.5, 3.4
   * - floors down p, up p, down n, up n
     - 0.014, 0.030, 0.081, 0.010
     - 0.003, 2.13, 0.96, 0.54
     - 0.19, 0.009, 0.72, 0.003
     - 0.017, 0.019, 0.034, 0.012
   * - twin_loop phase_margin_deg
     - 88.7
     - no DC operating point
     - 81.0
     - 62.2
   * - followers' supply current (uA)
     - 0.136
     -
     - 0.128
     - 0.287

On the schematic the same benches gave 791 at ff_hot with offsets under
3.5 mV and 71.3 deg of follower margin. The drawn cell loses 9 deg of it to
the wiring on the followers' gate nodes (*Leakage twin follower margin on the
extracted sc1*).

At ff_hot the ratio is far above the row's 10 and the budget's 20, and the
offsets are under 3.5 mV. At tt the bare plate's differential charge is
only 0.008 fC and the ratio is set by the followers' offsets and their input
gates' tunnelling current on the twin nodes. The floors meet the tenth of
the budget at ff_hot and tt. At ss_hot the down
stacks' floor is the PMOS drain's own gate-edge junction current, about
11 pA at 125 C at the minimum width, against 13 to 20 pA of NMOS copy, and
no length changes it. At ss_cold every twin current is a few fA, of the
order of the junction currents and of the 1 fS that the PSP model puts from
drain to source in every device. The operating point does not converge
there, ngspice falls back to a transient one and the leakage bench says so,
and twin_loop fails at that corner because an AC run needs a DC solution.
The followers then sit at their rails and their copies at their floors, a
few fA per plate.

The offsets at tt are systematic. In the operating point of twin_loop at
tt (extracted, sources of c6ca65c) each OTA's output, the stacks' gate, sits
far from its mirror's diode, because a stack that carries a few pA needs
only a small gate drive, while the load carries 15 nA:

.. list-table::
   :header-rows: 1

   * - Follower
     - Mirror diode (V)
     - Stack gate (V)
     - Difference (V)
     - Twin node against its reference (mV)
   * - down p
     - 0.862
     - 1.060
     - +0.198
     - +10.4
   * - up p
     - 0.300
     - 0.190
     - -0.110
     - -4.4
   * - down n
     - 0.867
     - 1.080
     - +0.213
     - +6.9
   * - up n
     - 0.328
     - 0.209
     - -0.119
     - -5.3

The offset follows the drain voltage difference across the short mirror
loads (0.15/0.18 um PMOS, 0.15/0.13 um NMOS), 32 to 52 mV of offset per
volt. A lower diode voltage (a wider load or a smaller tail current) or a
longer load would reduce it, and each moves the OTA's own pole towards the
crossover, where the margin at ff_hot is 62.2 deg against 55. No resized
follower has been simulated yet.

A search for a DC point at ss_cold is in *Leakage twin loop bench without a
DC point at ss_cold* among the design failures. Solver options, a
temperature continuation of the same models and nodesets taken from it do
not give one. The twin nodes and the stacks' drains float on fA there, and
the tunnelling current of each OTA's input gate on its twin node (73 fA to
0.92 pA) is 12 to 150 times the copy's current, so no follower would track
its copy even at a true DC point.

In operation the twin matters in phase 1, when the DAC switches' current
flows through the input gate and the source, and sets the error of the
voltage sampled on Cs1. In a scratch transient of one plate at ff_hot (ideal
switches for the input gate and the DAC, 49 kOhm and 1.5 pF), the copies were
within 1 % of their dummies at the end of phase 1 after either bit, and the
sampled error was +0.4 to +1.2 uV at 0.25, 0.5 and 0.75 VDD of input,
against -38 to +0.7 uV without the twin.

Mismatch
~~~~~~~~

The kit's mismatch model gives the threshold a spread of
A_VT / sqrt(W L), with A_VT = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos, and adds 4 nm of width and 2 nm of length. The DAC NMOS and
its copy (0.15/0.13 um) therefore each have a sigma Vt of 27.9 mV, and the
DAC PMOS and its copy (0.3/0.25 um) 8.0 mV. At ff_hot a gate shift of one
sigma changes the NMOS's off current by a factor of 1.75 or 0.57, so
sigma(ln I) = 0.56, and the PMOS's by 0.16.

The bare plate's differential charge is the difference of four such
currents over the hold: 1.93 and 1.25 nA of NMOS, 1.16 and 1.27 nA of PMOS
at ff_hot. With a lognormal spread of 0.56, each NMOS current has a standard
deviation of 0.71 of its value, and the four together give 1.66 nA, or
5.5 fC over 3.33 us, against a nominal -3.15 fC. The five fixed-seed samples
of the leakage bench gave -4.67 to +3.19 fC (standard deviation 2.9 fC) on
the schematic of attempt 2, -11.0 to +1.13 fC (4.8 fC) on its extracted
layout, and +10.2, -7.20, +0.24, -0.15 and -2.48 fC (6.4 fC) on the
schematic with the attempt 4 bench, which draws the bias and reference
devices as well. Five samples know a spread only to about 35 %, so these
agree with the estimate. The same bench on the extracted layout of attempt 4
gave only -0.81, -1.16, +1.46, +0.05 and -0.75 fC (1.1 fC), which five
samples of a 5.5 fC spread would give less than once in a hundred runs. We
have not found why. The charge changes sign between samples in every set.

A copy draws its own threshold, so with the twin each plate keeps the
difference of a switch and its copy, of a copy stack and its output stack
(2 x 0.15/0.13 um on the up side), and the followers' offsets times the
switches' conductance. Each of the first two is as large as the bare charge.
The attempt 4 samples at ff_hot on the extracted layout confirm it:

.. list-table::
   :header-rows: 1

   * - Sample
     - Bare Qp - Qn (fC)
     - With the twin (fC)
     - leak_ratio
   * - nominal
     - -3.14
     - -0.0021
     - 1516
   * - 1
     - -0.81
     - -16.5
     - 0.049
   * - 2
     - -1.16
     - +6.11
     - 0.189
   * - 3
     - +1.46
     - -7.31
     - 0.200
   * - 4
     - +0.05
     - +16.8
     - 0.0030
   * - 5
     - -0.75
     - -8.49
     - 0.088

In these samples the followers' offsets reach 6 to 33 mV. The up OTAs'
minimum NMOS mirrors (0.15/0.13 um, sigma Vt 28 mV), which set the nominal
offset at ff_hot, make most of it. A larger mirror would lower the offset
under mismatch, but the residual of each switch against its copy, which no
follower can remove, stays as large as the bare charge.

A ratio of 10 over mismatch needs a switch and its copy to match within
about 5 %. With sigma(ln I) = 0.56 x sqrt(0.0195 um^2 / A) for each device,
the pair's difference is 5 % at A = 2 x 0.56^2 x 0.0195 / 0.05^2 = 4.9 um^2
of gate on each, and the same again for every stack and its copy. At the DAC
NMOS's own W/L that is 2.4/2.1 um. The kit's NMOS threshold falls with
length (see the table above), and such a switch leaks 54 nA at ff_hot with
0.99 V across it (scratch run of a 2.47/2.47 um NMOS), 28 times the 1.93 nA
of the 0.15/0.13 um switch. A long, narrow switch of the same area
(0.61/10 um) leaks 5.0 nA but has 19 times the on-resistance. Either makes
the leakage in operation worse, so the mismatch row stays out of reach. Its
record names the three attempts' notes, and it stays on the pending list with
its best figure.
