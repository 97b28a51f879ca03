Clock generator non-overlap at ff_hot
=====================================

Failure
-------

The first clockgen used a 7 um cmim square on each non-overlap delay stage.
clockgen_check (schematic, ngspice with the corner models) gave 4.89 ns of
non-overlap at ff_hot, below the 5 ns that the clock interface asks for. The
same cell gave 5.36 ns at tt and 7.81 ns at ss_cold.

Cause
-----

The gap between one set falling and the other set rising is set mostly by the
falling edge of the long-channel delay stage (the L = 2 um NMOS discharging its
cmim load). At ff_hot that NMOS is at its strongest and cap_bcs takes 10 % off
the capacitor, so the stage gave only about 4 ns. The check counts a phase as
off at 10 % of the swing and as on as soon as it leaves that band, which costs
another nanosecond against mid-rail crossings.

Fix
---

Both non-overlap stages now load their output with a 9 um square (about
120 fF). clockgen_check then gives the following non-overlap (signoff sim,
schematic):

======== ==================
corner   nonoverlap_ns
======== ==================
tt       8.18
ss_cold  11.84
ss_hot   16.32
ff_hot   7.54
======== ==================
