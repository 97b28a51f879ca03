Latches flipping in the modulator transient
===========================================

Failure
-------

The first modulator transients (tt, schematic, +0.25 FS) gave wrong bit
sequences and then stopped with "timestep too small" at 46 to 253 us. The
bit changed about 17 ns after a falling clk edge, still in phase 1 and with
no change at the comparator inputs, and once it went to 1 right after the
release of rst, so the first phase 2 applied v = +1. A small deck of
clockgen, comparator and dacdrive alone with a +-10 mV input showed the same
flips with a 50 ns or 5 ns maximum step and none with a 1 ns or 0.2 ns
maximum step. comparator_check had passed, because it limits the step to
1 ns.

Cause
-----

The flips came from the simulation, not the circuit. They landed where the
clock generator's delay stages cross their thresholds, and any bistable
node could go: the latched StrongARM, the SR latch, the enable flip-flop. A
Newton iteration over a long step there swings phi1 far enough to push a
latch into its other state, where it then converges, and the PSP models
loaded through OSDI have no voltage limiting to damp it. The truncation
error control should have rejected such a step, but its default charge
tolerance (chgtol = 1e-14 C) is several times the whole charge that a latch
node with a femtofarad or two of wire and gate swings, so it never looked.

Fix
---

- The spice options carry chgtol=1e-16, so the step control sees fF nodes.
  With it the small deck and the modulator kept every decision, and the
  first 14 counted bits matched the loop equations. trtol=1 also cured the
  small deck, at a similar cost.
- The comparator locks its decision. Once either detector fires, a NOR latch
  cleared while phi1 is low takes the strobe down, so the StrongARM
  precharges for the rest of phase 1 and the SR latch alone holds the bit.
  A precharged StrongARM has one state, and the bit is safe from any
  disturbance near the falling clk edge, where the decimator samples it. The
  comparator without the lock, with chgtol=1e-16, still stopped with
  "timestep too small" 31 ns after a rising edge at 56.7 us. With the lock
  the same run went through.
- The enable that the first cut took from a flip-flop clocked by slow
  copies of phi1 now comes from an SR latch: rst clears it, and it is set
  by NOR(phi1, rst), so it rises in the first phase 2 after the release of
  rst. Both latch nodes carry 10 fF, and the strobe is AND(phi1, enable).

The decision lock went out when the enable latch came in, together with the
clock generator's fast delay stages. Since then the strobe is AND(phi1,
enable) for the whole of phase 1, and the SR latch holds the bit. The flips
that a long step still gave at some clock edges had another cause, in
*Latch flips at clock edges without a breakpoint*.

The transients that still stopped with "timestep too small" are in
*Transients stopping with "timestep too small"*.
