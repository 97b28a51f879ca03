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
- The bench has a breakpoint source, Vedge, at the end of every clk rise
  (see *Latch flips at clock edges without a breakpoint*). Without it
  about one rising edge in ten was taken in a single step of a tenth of the
  step before it. With the 50 ns limit that step was 5 ns and the latches
  held, and with longer limits they flipped.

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

The last row of that table was what the bench ran until the drawn first
integrator and the leakage twin came in.

Where the time points go
------------------------

With the drawn first integrator and the twin, one 132-cycle transient at tt
took 8.6 CPU minutes (515 s) on the options above, with 573 time points a
cycle (437 accepted, 134 rejected) and 3.6 Newton iterations a point. Device
evaluation is 89 % of the run time, at 1.9 ms an iteration for the roughly
420 transistors, so the cost follows the iteration count. We counted every
attempted time point with a one-terminal Verilog-A probe, compiled with
OpenVAF, that prints the simulation time at each evaluation, and sorted the
points by the last event before them. Each event is taken where its net
crosses half the supply, a window runs to the next event and at most 100 ns,
and the rest of each half period is quiet. The figures are means over
cycles 8 to 129 of that run:

.. list-table::
   :header-rows: 1

   * - Window
     - Accepted
     - Rejected
     - Iterations
   * - clk rise to phi2 fall
     - 34.5
     - 16.9
     - 226
   * - phi2 fall to phi2d fall
     - 22.6
     - 12.9
     - 141
   * - phi2d fall to phi1 rise
     - 33.8
     - 17.0
     - 199
   * - phi1 rise to the comparator's decision
     - 16.0
     - 8.5
     - 107
   * - decision to phi1d rise
     - 24.6
     - 11.9
     - 153
   * - phi1d rise, 100 ns
     - 28.6
     - 5.8
     - 103
   * - clk fall to phi1 fall
     - 37.8
     - 17.0
     - 233
   * - phi1 fall to phi1d fall
     - 28.5
     - 14.1
     - 190
   * - phi1d fall to phi2 rise
     - 27.3
     - 14.8
     - 158
   * - phi2 rise to phi2d rise
     - 20.7
     - 9.8
     - 124
   * - phi2d rise, 100 ns
     - 32.0
     - 5.0
     - 123
   * - quiet part of phase 1
     - 64.9
     - 0
     - 132
   * - quiet part of phase 2
     - 65.4
     - 0
     - 144
   * - cycle
     - 436.7
     - 133.7
     - 2032

Binned by 2 ns, the points sit in short clusters: the clk input inverters
(4 to 6 ns after each edge), the four phase drivers with their switch gates,
and the comparator's decision, which alone takes 41 attempts in the 2 ns
after phi1 rises. The slow stages of the clock generator between the
clusters cost about 270 iterations a cycle (13 %), the quiet parts 276
(14 %), and the clusters the remaining 73 %. A longer step limit can only
remove most of the quiet part, and fewer slow stages only part of the 13 %,
because the number of steps across each fast transition hardly depends on
its speed. Halving the cost needs half as many clusters or looser step
control inside them.

Trials on the drawn integrator
------------------------------

Every row below is a scratch run of the bench deck, built as
``scripts/modulator_bench.tcl`` builds it from the corner's header and
netlist that ``signoff sim`` wrote for commit f5668c2 (ota1, sc1, bias and
dacdrive extracted), at tt unless the row names another corner, at +0.25 FS,
one ngspice process with up to two others of ours and other work on the
machine. CPU is user plus system from ``/usr/bin/time``. Runs marked "probe"
also printed the time at every evaluation for the count, which adds a few
percent. "Bits" compares the 128 counted bits with those of the loop
equations (the model with its default parameters). Vedge is the breakpoint
source of *Latch flips at clock edges without a breakpoint*.

.. list-table::
   :header-rows: 1

   * - Deck and options
     - Points per cycle
     - CPU (min)
     - Bits, flips
   * - chgtol=3e-15, TMAX 50 ns (the bench until now)
     - 573
     - 8.6
     - equal, 0
   * - same, TMAX 100 ns
     - 511
     - 7.9
     - cycles 124 to 126 differ (0.625), 0
   * - same, TMAX 200 ns
     - no result
     -
     - 2 flips, "timestep too small" at 376.667 us
   * - same, TMAX 1 us
     - no result
     -
     - "timestep too small" at 30.000 us
   * - chgtol=1e-15, TMAX 500 ns
     - no result
     -
     - 2 flips, "timestep too small" at 290.000 us
   * - Vedge, chgtol=3e-15, TMAX 50 ns
     - 581
     - 9.4
     - equal, 0
   * - Vedge, chgtol=3e-15, TMAX 20 ns
     - 774
     - 10.6
     - differ from cycle 76 on (0.625), 0
   * - Vedge, chgtol=3e-15, TMAX 200 ns
     - 494
     - 8.5
     - cycles 124 to 126 differ (0.625), 0
   * - Vedge, chgtol=3e-15, TMAX 1 us
     - 477
     - 8.2
     - cycles 124 to 126 differ (0.625), 0
   * - Vedge, chgtol=1e-14, TMAX 50 ns (probe)
     - 456
     - 7.8
     - equal, 0
   * - Vedge, chgtol=1e-14, TMAX 1 us
     - no result
     -
     - "timestep too small" at 0.80 us, in the supply ramp
   * - Vedge, chgtol=3e-15, trtol=14, TMAX 1 us (probe)
     - 282
     - 5.4
     - cycles 124 to 126 differ (0.625), 0
   * - Vedge, chgtol=3e-15, trtol=20, TMAX 1 us (probe)
     - no result
     - 3.1 to the stop
     - wrong decisions from cycle 2 on, "timestep too small" at 770.033 us
   * - Vedge, chgtol=3e-15, trtol=28, TMAX 1 us (probe)
     - no result
     -
     - "timestep too small" at 0.63 us
   * - Vedge, chgtol=1e-14, trtol=14, TMAX 1 us (probe)
     - no result
     -
     - "timestep too small" at 0.78 us
   * - Vedge, chgtol=1e-14, trtol=14, TMAX 200 ns (probe)
     - 238
     - 4.9
     - 58 flips, 0.719
   * - Vedge, chgtol=1e-14, trtol=20, TMAX 200 ns (probe)
     - 186
     - 3.8
     - 4 flips, wrong bits (0.625), 25.4 uW
   * - Vedge, chgtol=1e-14, TMAX 200 ns (probe)
     - 364
     - 6.6
     - cycles 124 to 126 differ (0.625), 0
   * - same at ss_cold
     - 345
     - 6.3
     - equal (0.633, 18.4 uW), 0
   * - same at ff_hot
     - no result
     - 5.9 to the stop
     - "timestep too small" at 753.347 us, 14 ns after a falling clk edge
   * - Vedge, chgtol=1e-14, TMAX 50 ns
     - 456
     - 7.5
     - equal (0.633, 22.3 uW), 0
   * - same at ss_cold
     - no result
     - 1.3 to the stop
     - "timestep too small" at 170.037 us, 37 ns after a rising clk edge
   * - same at ff_hot
     - 454
     - 8.0
     - 37 flips (0.609)
   * - Vedge, chgtol=3e-15, TMAX 50 ns (the bench now), rerun at tt
     - 581
     - 9.2
     - equal (0.633, 22.3 uW), 0
   * - same at ss_cold
     - 574
     - 9.4
     - equal (0.633, 18.4 uW), 0
   * - same at ss_hot
     - 563
     - 9.4
     - 0.625, 20.0 uW, 0
   * - same at ff_hot
     - 564
     - 9.2
     - 0.625, 28.0 uW, 0
   * - the bench now with vntol=1e-5 (probe)
     - 587
     - 9.3
     - cycles 124 to 126 differ (0.625), 0
   * - the bench now with vntol=1e-4 (probe)
     - 581
     - 9.1
     - cycles 124 to 126 differ (0.625), 0
   * - the bench now, each non-overlap chain of the clock generator one
       L = 2 um stage into 8 x 8 um of cmim instead of three (not kept:
       non-overlap 5.68 ns at ff_hot, but phase edges of 6.8 ns at ss_cold
       in clockgen_check) (probe)
     - 557
     - 8.9
     - equal (0.633, 22.3 uW), 0, with 1.4 % fewer iterations

The flips and wrong decisions with chgtol=1e-14 or a trtol above 7 come from
the comparator. With trtol=14 and chgtol=1e-14 the StrongARM took a wrong
decision for y2 = +54 mV at the rising phi1 edge, inside the decision
window, and flipped to the right one when phi1 fell, which the bench counts
as a flip. In that run 2.4 points a cycle after phi1 rose and 6 after it
fell were rejected after ten or more Newton iterations, and, as in the note
on clock edge breakpoints, each retry starts from the last iterate of the
failed one. The 37 flips at ff_hot with chgtol=1e-14 and the 50 ns limit sit
at the same place, about 11 ns after the falling clk edge begins. With
trtol=20 the decisions were wrong from the second cycle. Only chgtol=3e-15
with the default trtol read zero flips at every corner we ran.

Note that the counted bits are a fragile measure at this input. The loop
equations tie exactly (y2 = 0) every 16 cycles at +0.25 FS, and in the
circuit the decision of cycle 124 is taken at y2 = -0.9 mV. Between the runs
above, y1 drifts apart steadily by 3 to 17 uV a cycle (30 to 170 aC on Ci1),
and y2 integrates it: against the 50 ns run, y2 had moved by 3 mV after 128
cycles with the 1 us limit and by 6 mV after 68 cycles with the 20 ns limit.
The difference grows during phase 2, while OTA1 settles, and not in phase 1,
but we have not found which node carries it. The run with the tighter 20 ns
limit departs from the loop equations first, at cycle 76, so agreement with
them at every one of the 128 bits is partly chance and does not rank the
settings by accuracy. The ones fraction stays within one bit of 0.633 in
every run that took its decisions right.

Trials with every cell drawn
----------------------------

With every cell extracted the bench deck was rerun as signoff wrote it in
the clean-clone CI run of commit 216c9ab (its header and netlist), with only
the options or the tran line changed, at +0.25 FS, one ngspice process with
three others of ours beside it. The corner's header sets Gear integration,
and the deck overrides chgtol and trtol. CI's bits of the model at the same
corner are the reference here, because every drawn cell moves the near-tie
bits of the loop equations.

.. list-table::
   :header-rows: 1

   * - Deck and options
     - Points per cycle
     - CPU (min)
     - Bits, flips
   * - the bench (Gear, chgtol=3e-15, trtol=7, TMAX 50 ns), tt
     - 615
     - 10.9
     - 0.633, cycles 15 to 18 differ from the model's, 0
   * - method=trap, tt
     - 357
     - 6.8
     - 0.633, 0 flips, but the bits lose the period of 16 from cycle 15 on
       (runs of five or six ones), so the loop state carries errors of
       several mV
   * - method=trap, TMAX 200 ns, tt
     - no result
     - 1.9 to the stop
     - "timestep too small" at 276.7 us
   * - method=trap, chgtol=1e-14, tt
     - 285
     - 5.8
     - 35 flips, 0.805
   * - abstol=1e-10, tt
     - 615
     - 11.0
     - as the bench
   * - itl4=30, tt
     - 615
     - 11.0
     - as the bench, the same points
   * - reltol=2e-3, tt
     - 416
     - 7.1
     - equal to the model's, 0.633, 0
   * - reltol=2e-3, abstol=1e-10, tt
     - 415
     - 7.1
     - equal to the model's, 0.633, 0
   * - reltol=2e-3, ss_cold
     - 422
     - 8.2
     - 0.625, 0 flips (the model's bits give 0.633 there, the CI run 0.625)
   * - reltol=2e-3, ff_hot
     - no result
     - 1.8 to the stop
     - "timestep too small" at 210.0 us
   * - reltol=3e-3, tt
     - 314
     - 6.1
     - 19 flips, 0.633, 25.5 uW
   * - reltol=5e-3, tt
     - 264
     - 4.8
     - 55 flips, 0.477

reltol scales ngspice's truncation tolerance together with its Newton
tolerance, so 2e-3 acts like a doubled trtol and saved a third of the
points at tt, but it lost the ff_hot run, as chgtol=1e-14 and trtol=14 did
before. Trapezoidal integration took 40 % fewer points and kept the ones
fraction, but its bits show an error in the loop state that Gear does not
have. abstol and itl4 change nothing, which fits a cost set by the
truncation error of the switching nodes and not by Newton's current test.
The bench keeps Gear with chgtol=3e-15, trtol=7 and the default reltol.

Where it stands
---------------

The bench runs with Vedge, chgtol=3e-15, trtol=7 and the 50 ns limit. It
reads zero flips at tt, ss_cold, ss_hot and ff_hot, its ones fractions are
0.633, 0.633, 0.625 and 0.625 with 22.3, 18.4, 20.0 and 28.0 uW of analog
power, as before, and its counted bits at tt equal those of the loop
equations. A transient takes 560 to 580 points a cycle and 9.2 to 9.4 CPU
minutes in the runs above, on a machine busier than for the 7.4 to 8.2 of
the README. That is still more than twice the budget. The budget needs about
950 iterations a cycle against the 2,030 of today, and the count puts 73 %
of them in the clusters at the clock input, the four phase drivers and the
comparator. The settings that came nearest took those clusters in longer
steps. chgtol=1e-14 lost decisions at ff_hot and stopped at ss_cold,
trtol=14 with chgtol=1e-14 and trtol=20 lost them at tt, and trtol=14 alone
(5.4 minutes at tt, not run at the other corners) moved the near-tie bit and
had 3 to 4 points a cycle rejected after ten or more iterations at each phi1
edge, where the wrong decisions of the other runs began. What is left is to
have fewer clusters in a cycle, which the options cannot give.
