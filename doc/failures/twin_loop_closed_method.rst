Twin loop gain taken from the closed follower
=============================================

What failed
-----------

The first twin_loop bench drove each follower's reference and took the
return ratio from the closed-loop transfer H as T = H / (1 - H). At ff_hot
the up follower of the positive plate gave |H| = 1.0038 at low frequency,
so T came out negative (-266), and the two down followers' margins came out
12 and 24 degrees higher than those of a true cut (80 and 79 against 67.5
and 55.1 deg).

Cause
-----

The formula holds only when the OTA responds to the difference of its
inputs alone. The five-transistor OTA has some common-mode gain, and the
output stack's gain from gate to twin node is large (tens of dB at
the twin node's pole), so the common-mode path adds about as much as the
loop.

Fix
---

twin_loop is a command bench. scripts/twin_loop.tcl gives each OTA input
beside a twin node a gate node of its own in the sc1 netlist that signoff
supplies, schematic or extracted, and the deck drives that gate after an
operating point with every loop closed. The return ratio is then
-v(twin node) / v(gate), a cut at a gate.
