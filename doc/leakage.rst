Leakage on the hold nodes
=========================

Design
------

At 125 C the off switches around the integrators leak enough to move the
sampled charge, so every pass device on a hold node gets an off-state dummy
beside it. The dummy is of the opposite type and has its drain on the same
node. A PMOS dummy (gate and well at vdd) sits beside each NMOS switch, and
an NMOS dummy (gate and body at vss) beside each PMOS switch. In sc1 the
dummy's source sits on the node too, so it carries junction current only
(attempt 2 below). In sc2 the source goes to the gate's rail (attempt 1). The NMOS switch's drain junction takes current out of the node and
the PMOS dummy's junction puts it back, and the other pair works the same way
in reverse.

The hold nodes in sc1 and where their dummies sit (sc2 uses the same scheme
on its Cs2 and Cd2 plates, its top plates and its summing nodes):

.. list-table::
   :header-rows: 1

   * - Node
     - Switches on it
     - Dummies
   * - sampling plate (platep, platen)
     - input transmission gate (phi1d), DAC PMOS to vdd, DAC NMOS to vss
     - one beside every switch, four per plate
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

Attempt 2 is what sc1 now holds. With it, and with the first integrator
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

What the three attempts show
----------------------------

The differential charge of the row is the part of the leakage that follows
the held voltage. Every off transistor and every junction on the plate adds
conductance of the same sign, so no passive dummy, rail-tied or
junction-only, can reduce it, and the ratio stays at or below 1. The bare
plate's own differential charge comes mostly from the channel currents of
the DAC switches at Vgs = 0 and moves through zero under mismatch (-4.67 to
+3.19 fC over the five samples), so the mismatch row needs a compensation
that tracks each switch within a few mV of threshold, and several um^2 of
gate on every device of the pair and its mirror.

The scheme that can reach a ratio of 10 is the mirrored replica of the
architecture: a dummy matched to each plate switch sits on a replica node
that a follower holds at the plate voltage, and its current returns to the
plate with the opposite sign through a mirror. It adds a follower and a bias
branch, and such a change needs an independent review before it is built,
which has not taken place. It is not built. sc1 keeps attempt 2, which reads
best, and both leakage rows stay on the pending list with their figures.
