Metal2 notch between two stubs of one net in sc1
================================================

Failure
-------

The first drawing of the leakage twin failed the kit's deck with M2.b (space
or notch 0.21 um) and V2.b (via2 space 0.22 um) at the down follower's gate
track of each half. ``sc1.tcl`` had not reported it.

Cause
-----

The drain stub of the OTA's output load and the gate stub of a stack above
it were both on twin_down_gate and stood 0.345 um apart. Their via2 pads met
on the gate track and left a notch. The script's stub check compared stubs
of different nets only.

Fix
---

The check now refuses any two stubs less than 0.5 um apart whose heights
overlap, unless they are on one net and in line, and the loads moved to
clear the stacks' gates.
