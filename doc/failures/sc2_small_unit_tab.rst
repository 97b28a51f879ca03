TopMetal1 neck on the small cmim units of sc2
=============================================

Failure
-------

The first drawing of ``sc2`` failed the kit's deck with 252 errors of TM1.a
(TopMetal1 width 1.64 um), two at every capacitor unit of both arrays.

Cause
-----

The units were placed with ``place_unit`` of ``common.tcl``, whose TopMetal1
tab rises 3 um from the unit's centre. That suits the 18.2 and 30 um units
of the other cells, but a 5.72 um unit's top plate ends 2.66 um from its
centre. The tab then met the plate only over 0.48 um, and the merged shape
had a diagonal neck of 1.1 um.

Fix
---

``sc2.tcl`` places its units with its own ``place_small_unit``, whose tab
rises 1 um from the centre, wholly over the plate. The bottom plate is taken
0.5 um inside its edge on the other side, so the two stubs of a unit stay
4 um apart.
