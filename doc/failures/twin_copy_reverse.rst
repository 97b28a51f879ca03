Leakage twin copy conducting backwards into the plate
=====================================================

What failed
-----------

The up follower's output stack and its copy have their sources on vlift
(0.1 VDD). In a scratch transient at ff_hot, whenever the plate sat at vss
in phase 2, the copy conducted from vlift into the plate, tens of nA at a
gate about 0.2 V above the plate, and vlift moved by up to 17 mV through
the divider's 90 kOhm. The other stacks on vlift then moved too.

Cause
-----

With its drain below its source, the copy swaps them and its gate is then
0.2 V above its new source.

Fix
---

In phase 2 the up copy's return goes to the input terminal through its own
NMOS switch, and back to the plate through a second one when phi2d falls.
Its drain then stays near the input voltage. The output stack has the same
two switches, one always on and one closed during reset, so that the
junctions on both paths match. The reset switch also brings the up twin node
to the input, since only the dummy could raise it from vss at start-up.
