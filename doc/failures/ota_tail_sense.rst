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

None yet. The error is common mode and under 1 % of the tail current, so gain
and bandwidth do not move. A better match needs the sense drain held near the
tail voltage, or a 1:1 mirror with equal drain voltages. The channel current of
the sense device is not the cause: with its gate at vdd and its source on the
tail it is reverse biased and carries under 1 pA.
