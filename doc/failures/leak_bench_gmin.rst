Leakage bench set by the simulator's gmin at 27 C
=================================================

What failed
-----------

With the leakage twin in sc1, the leakage bench at tt put the positive up
twin node at 0.27 V against a plate at 0.9 V, with its follower's gate at
vss, and the ratio came out 0.05. At ss_cold every twin node sat tens to
hundreds of mV from its plate.

Cause
-----

ngspice puts gmin (1 pS by default) across every junction. At 27 C the
dummies carry 2 to 4 pA, about what a few gmin conductances carry at 0.9 V,
so the simulator's conductances and not the devices set the twin nodes.

Fix
---

int1_leak and twin_loop set gmin to 1 fS. The PSP model's own 1 fS from drain
to source in every device remains, and at ss_cold, where the dummies carry
0.6 to 20 fA, it is still part of what sets the twin nodes.
