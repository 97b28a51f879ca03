Guard-ring tap of the rhigh segments in reference
=================================================

Failure
-------

The first drawing of ``reference`` failed the kit's deck with M1.a and M1.b
(metal1 width 0.16 um, space 0.18 um) at the ring tap of every divider
segment, and a second try still left an M1.b notch there. LVS matched on
the second try all the same, so it did not show that the rings were left
off vss.

Cause
-----

The rhigh generator's guard ring carries a metal1 strip 0.16 um wide, too
narrow for a via1, so the script adds a pad at the ring's corner. The
pad's position was taken from Magic's bounding box of the segment, which
is 0.28 um wider on each side than the ring's metal, so the first pad
sat outside the ring and formed a notch beside it.

Fix
---

The pad covers the ring's corner and ends flush with the ring's inner edges,
and the ring tap's via is at the pad's centre.
