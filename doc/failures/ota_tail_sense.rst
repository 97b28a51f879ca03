OTA tail leakage sense over-corrects at ff_hot
==============================================

What failed
-----------

Each OTA has an off copy of one input device (``Xsense``) whose drain current
is mirrored 1:4 by minimum NMOS devices and sunk from the tail. It is meant to
cancel the junction current that the n-well at vdd drives into the tail. In
ota1 at ff_hot the sense drain carries 5.8 nA, each mirror output 11.5 nA, and
the input pair ends up 31 nA short of the tail device current. Without the
sense path (and its own source junction) the pair is 5.5 nA over, so the
correction is about five times too large. At ss_hot the pair is 16 nA short
against 2.9 nA over without the sense path, at tt 0.3 nA short. The gain does
not move (66.96 dB with, 66.99 dB without, ff_hot).

These are schematic operating points from scratch runs of ota1 with the bias
cell.

Cause
-----

At 125 C the model's junction current is far above its area term and grows
about linearly with reverse bias (4.7 nA for the source and drain of one input device
at 0.5 V, 11 nA at 1.2 V). The sense drain sits near vss, so it sees 1.2 V,
while the tail junctions see 0.5 V. The minimum-length mirror adds a gain of
about 2 from DIBL, because its diode sits at 0.09 V and its outputs at 0.8 V.

Fix
---

The sense device now has its source and its drain on the mirror input
(``leak``), as the leakage technique intends. It carries no channel current
and adds no diffusion to the tail, and the mirror input sits at one diode
drop, so both sense diffusions see about 1.2 V of reverse bias. Their area is
0.8 times the junction area on the tail, and at 1.2 V against 0.5 V they
collect about four times the tail's junction current at ff_hot, which the
4:1 mirror (four diode devices, one output) divides back. A PMOS dummy beside
the mirror output returns that output's own drain current.

The error is the tail device's channel current minus those of the two input
devices, from ota1_ac's operating point after its cmc search (schematic,
``signoff sim`` of a scratch copy of ota1_ac that prints the three drain
currents). The first two columns are the earlier runs described above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source on the tail
     - No sense path
     - Both diffusions on the mirror input
   * - ff_hot
     - +25.8 nA
     - -11 nA
     - -2.1 nA
   * - ss_hot
     -
     -
     - -1.4 nA
   * - tt
     -
     -
     - +0.16 nA
   * - ss_cold
     -
     -
     - +0.04 nA

A negative error means the pair carries more than the tail device delivers,
the junction current that the sense path leaves. At ff_hot it is 0.05 % of
the 4 uA tail.
