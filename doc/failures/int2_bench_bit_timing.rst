Second-integrator bench changing the bit inside phase 2
=======================================================

Failure
-------

int2_loop at ss_cold (schematic) fitted c2 = 0.107 and d2 = 0.018 against
0.15 and 0.045, while tt and ff_hot gave 0.1499 and 0.0449. A transient of
the same deck showed y2 losing most of each DAC step at the start of the
following phase 1.

Cause
-----

The bench changed its bit 20 ns after each rising clk edge. At ss_cold the
clock generator takes longer than that to bring phi2 and phi2d down, so the
DAC plates of Cd2 switched from one rail to the other while the top plates
were still on the summing nodes, and took back part of the charge. The
comparator never does this, because it decides on the rising edge of phi1,
after phi2d has fallen.

Fix
---

The bench now changes the bit 100 ns after each rising clk edge. sc2 itself
was not changed.
