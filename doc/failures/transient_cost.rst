Modulator transient far over its CPU budget
===========================================

Failure
-------

One 132-cycle modulator transient took 53 to 57 CPU minutes at each corner
in the first landing, against the 4 of the architecture. The run used
chgtol=1e-16 and trtol=1 and took about 2,200 time points per clock cycle at
11 ms each. Nine tenths of the points fell in the 50 ns after each clock
edge.

Cause
-----

The clock generator delayed its phases with L = 2 um inverters into cmim
loads that ramped for tens of ns, and the comparator had slow inverters and
latch nodes of 1 to 2 fF. A latch node that small swings less charge than the
default chgtol (1e-14 C), so the step control had to be tightened until it
followed every slow ramp in short steps.

Fix
---

- The clock generator's non-overlap and delay chains are short chains of
  inverters, each driving 10 fF, with rail-to-rail edges of 4 ns at most.
- The comparator's enable is an SR latch with 10 fF on each side, the strobe
  is AND(phi1, enable), and outp, outn, bit, bitb, the two drain nodes and
  the tail each carry 10 fF.
- The modulator deck sets chgtol=3e-15 and the default trtol=7 after the
  corner's header, so it overrides them for this bench only. The block and
  loop benches keep chgtol=1e-16 and trtol=1.
- The bench counts latch flips: a change of the bit outside the 300 ns after
  a rising clk edge. Every run must read zero.

What the options do to the whole loop (tt, +0.25 FS, schematic cells, our
own scratch runs of the bench deck with only the options or the deck
changed; the point counts include rejected steps):

.. list-table::
   :header-rows: 1

   * - Options and deck
     - Points per cycle
     - CPU (s)
     - Outcome
   * - default chgtol, TMAX 50 ns
     - 330 to 420
     - 323 at tt
     - tt right, with 10 fF on the comparator's drain and tail nodes;
       "timestep too small" at 130 us at ss_hot, and at 223 us at tt
       without those capacitors
   * - chgtol=1e-15, TMAX 50 ns
     - 660
     - 410
     - right, 0 flips (rail-tied dummies in sc1); "timestep too small" at
       137 us with the junction-only dummies and no drain capacitors
   * - chgtol=1e-15 or 2e-15, TMAX 100 ns to 2 us
     - 350 to 600
     - 160 to 430
     - 2 to 6 latch flips, or "timestep too small" at a clock edge
   * - chgtol=1e-15, clock from a smooth source with no breakpoints
     - no result
     -
     - "timestep too small" within 40 us
   * - KLU in place of Sparse 1.3
     - same
     - same
     - no faster, and no more robust
   * - chgtol=3e-15, TMAX 50 ns, drain and tail capacitors
     - 540
     - 373 at tt, 388 at ss_hot
     - right at both corners, 0 flips
   * - chgtol=5e-16
     - 780
     - 515
     - right
   * - chgtol=1e-16 (default trtol)
     - 1,030
     - 634
     - right but for an exact tie of the loop equations

The last kept row is what the bench runs. Its cost in CI, with the drawn
first integrator, is in the README. It is still about 1.8 times the budget.
Each edge of the clock still switches four phase nets with about 150 fF of
switch gates each and the comparator, and every one of them takes 20 to 40
time points, while each point costs 5 to 6 ms for the roughly 400 transistors of
the loop. A longer TMAX cuts the 130 points of the quiet part of each cycle, but
the latches flipped with it, so it stays at 50 ns.
