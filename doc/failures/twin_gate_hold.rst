Leakage twin frozen by holding its gates
========================================

What failed
-----------

The first plan froze each twin follower in phase 2, while its plate sits at
a rail, by opening the path from the OTA to the output stack's gate and
holding the gate on its own capacitance. The review of the twin found that
this cannot hold through a phase at ff_hot. The open switch leaks about
1 nA, which moves a 10 fF gate by about 0.3 V in 3.3 us, so the stack's
current changes some 500-fold and drives its twin node to a rail. Only the
dummy's own current (about 1 nA into 0.5 pF, 2 to 5 mV/us) can bring the
node back in phase 1. A scratch transient of one plate at ff_hot with the
freeze controlled by phi2d showed the up follower's twin node 0.68 V below
its plate at the end of phase 1, and still recovering.

Cause
-----

A held node at 125 C with a minimum switch on it drifts by volts in a
phase, and the twin node can only be restored by a current of the order of
the leakage it copies.

Fix
---

No freeze. Each follower takes its reference from the input terminal
(inp or inn) on the source side of the input transmission gate, which
carries the plate's phase 1 voltage at all times, so no follower ever sees
a rail. The leakage bench is unchanged, since it holds the input at the
plate's voltage. The input terminal still needed a hold of its own (see
*Leakage twin reference disturbed at the start of phase 1*).
