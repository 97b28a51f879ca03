Leakage twin left the input gate's junctions on the plate
=========================================================

What failed
-----------

The first twin copied only the two DAC switches. In the leakage bench it gave
a leak_ratio of 6.2 at ff_hot (schematic), against 20 planned. The plates
of sc1 still carried +0.44 and +0.60 nA, where a full compensation leaves
only what both cells share.

Cause
-----

The input transmission gate (NMOS 1.5/0.13 um, PMOS 2/0.25 um) has its
drain diffusions on the plate. Their junction current depends on the plate's
voltage, about +0.25 nA at 0.99 V and +0.40 nA at 0.33 V at ff_hot, mostly
the PMOS drain's gate-edge current into the plate. The differential part,
-0.15 nA, is a fifth of the DAC switches' and was left uncompensated.

Fix
---

A junction copy of each of the gate's two drains sits on the twin node of
the same type (xin_n_dummy_* on the down twin node, xin_p_dummy_* on the up
twin node), with source and drain both on the twin node and half the width,
so that it has the same junction edge and area and no channel current. The
followers then return the junction current along with the switches'. The
leak_ratio rose to 430 at ff_hot (schematic).
