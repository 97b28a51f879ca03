Leakage twin reference disturbed at the start of phase 1
========================================================

What failed
-----------

With the followers referenced to the input terminal, a scratch transient
of one plate at ff_hot (1 kOhm and 10 pF of source, 49 kOhm of input gate,
the plate at a rail in phase 2) gave copy currents 5 to 20 % away from
their dummies at the end of phase 1, depending on the previous bit. The
error sampled on the plate moved between -16 and +15 uV, against -38 and
+0.7 uV without the twin. A 1 MOhm, 1 pF filter on the reference halved the
gate swings but left the same errors.

Cause
-----

At the start of phase 1 the plate charges from a rail through the input
gate and pulls the input terminal by about 20 mV for a few hundred ns. The
followers track that step, and to move a twin node of 0.5 pF by a few mV
within a us the stacks need currents of the order of the leakage itself,
which the copies put on the plate. A filter only stretches the step.

Fix
---

The reference is held while phi1d is high, by a transmission gate and a
0.5 pF cmim (xtwin_hold_*). In phase 2 and in the gaps, when the input
terminal is quiet, it tracks. In the same scratch transient the copies were
within 1 % of their dummies at the end of phase 1, and the sampled error was
+0.4 to +1.2 uV for every bit and input (-38 to +0.7 uV without the twin).
