Comparator current in the enable flip-flop
==========================================

Failure
-------

A transient with one supply source per block (tt, schematic, not kept in the
repository) gave the comparator an average supply current of 13 uA over a
decision cycle and 21.5 uA over a cycle in reset, where only leakage was
expected. comparator_check passed with this fault, because the logic levels
were still right.

Cause
-----

The input transmission gate of the master latch in the enable flip-flop had
its gate and source swapped, so its gate sat on rst and its source on phi1
and phi1n. With rst high in phase 2 it joined the master node to phi1n and
fought the feedback inverter, which settled at 0.76 V and conducted.

Fix
---

The gate now goes to phi1 and phi1n and the source to rst. The same transient
gives 12 nA over a decision cycle and under 1 nA over a reset cycle at tt.
Note that a static-current check is needed beside comparator_check, because
the deck only looks at the bit.
