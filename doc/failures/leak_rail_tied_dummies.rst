Leakage ratio with rail-tied dummies
====================================

What failed
-----------

Attempt 1 on the leak_ratio row, rail-tied dummies beside every plate
switch, gave a leak_ratio of 0.094 at ff_hot and 0.083 at tt (int1_leak,
schematic) against at least 10.

Cause
-----

A dummy with its gate at its own rail conducts like an off switch at
Vgs = 0 and adds conductance of the same sign as the switch it sits beside.
Its channel current is four or more orders of magnitude above the junction
current it was sized to cancel. The details and per-half charges are in
*Leakage on the hold nodes*, section Attempt 1.

Fix
---

None yet. The planned attempts (a matched dummy on a follower-held replica
node with its current mirrored back, and stacked short switches) are listed
in the same note.
