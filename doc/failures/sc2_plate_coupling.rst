Second-integrator coefficients moved by the wiring of sc2
=========================================================

Failure
-------

On the first drawing of ``sc2``, ``int2_loop`` at tt gave c2 = 0.1550 and
d2 = 0.0436 against 0.1499 and 0.0449 on the schematic, so d2 / (2 a1 c2)
fell from 1.00 to 0.94.

Cause
-----

The metal4 spines of the top plate and the Cs2 plate of each half stood
side by side from the array to the switch rows, and so did those of the
summing node and the output, with the same pairs of tracks next to each
other in the channels of the array. Magic found 12.4 fF between top and
plate beside Cs2's 150 fF (8 %), and 49.7 fF between summing node and
output beside Ci2's 1 pF (5 %), but under 1 fF between top and the Cd2 plate.
The two ratios moved apart.

Fix
---

A quiet net now stands between any two of plate, top, summing node and
output, both among the spines (vdd, vcmi, vss) and in the channels of the
array and of row s3 (vss). The top-to-plate coupling fell to 2.5 fF and the
summing-node-to-output coupling to 20.1 fF, most of it the fringe of the
Ci2 units themselves.
