Leakage twin down follower lost at ss_hot to PMOS switch junctions
==================================================================

What failed
-----------

The first drawing of the down follower (NMOS dummy, PMOS stacks) had the
same return and reset switches as the up follower, as PMOS devices. In the
leakage bench at ss_hot (schematic) its output stack's floor was 7.1 times
the dummy's current on the low plate, and the twin node sat 438 mV above
its plate.

Cause
-----

At 125 C a minimum PMOS diffusion in a well at vdd sources about 11 pA of
gate-edge junction current whatever the process corner, and the switches
added three of them to the stack's drain. At ss the NMOS dummy carries only
13 pA at 0.25 VDD, so the stack could no longer carry less than the dummy.

Fix
---

The PMOS copy from vdd cannot conduct backwards, so the down follower needs
no return switch. Each of its stacks reaches its node through one NMOS that
is always on, which adds almost no junction current and lets the leakage
bench hold a stack's drain apart from its twin node. The floor on the low
plate at ss_hot fell to 0.81 of the dummy's current, with the twin node
18 mV above its plate. The rest is the stack's own drain junction, which
no width reaches (see the floors in *Leakage on the hold nodes*).
