OTA sweep settling at a rail
============================

Failure
-------

At ss_hot the DC sweep of the model bench read an OTA1 "gain" of 0.26. Both
outputs sat 0.51 V below vdd/2 across the whole sweep.

Cause
-----

The bench servo that holds the output common mode drives cmc as
vbn + 100 (common mode - vdd/2). Without bounds it had found a second
operating point, with cmc far below vss and both outputs at the low rail.

Fix
---

The servo is held between the rails and the outputs start from a nodeset at
vdd/2. The sweep also runs as one DC sweep, so each point starts from the one
before. With separate ops, two points of the tt sweep had landed on the same
dead solution. The bench also rejects a sweep whose output is not monotonic
or spans less than +-0.5 FS.
