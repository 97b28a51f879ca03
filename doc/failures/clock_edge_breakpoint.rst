Latch flips at clock edges without a breakpoint
===============================================

Failure
-------

With a step limit above 50 ns the modulator transient flipped the bit or
stopped with "timestep too small" (tt, +0.25 FS, scratch runs of the bench
deck with the corner's header and netlist, so ota1, sc1, bias and dacdrive
extracted and the other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Options and step limit
     - Outcome
   * - chgtol=3e-15, 1 us
     - "timestep too small" at 30.000 us, node ibias
   * - chgtol=3e-15, 200 ns
     - bit flips at 96.668 and 270.001 us, "timestep too small" at
       376.667 us, node ibias
   * - chgtol=1e-15, 500 ns
     - bit flips at 90.002 and 96.669 us, "timestep too small" at 290.000 us,
       node ibias
   * - chgtol=3e-15, 100 ns
     - ran through with no flip (see the cost note for its bits)

Every event sat on the start of a rising clk edge, and in each flip the bit
changed about 2 ns before clk reached half the supply, with setbit and clrbit
both low.

Cause
-----

We compiled a one-terminal Verilog-A probe with OpenVAF that prints its node
voltage at every evaluation, and hung it on bit, bitb and y2p in a rerun of
the 200 ns case up to 97 us. The rerun flipped at the same instant. At every
other clock edge the first step after the breakpoint at the start of the
rise was 0.5 ns. At 30.00, 90.00 and 96.67 us it was 20 ns, and took the
whole 5 ns clk rise and the clock generator's response in one step. At 96.67
us Newton ran 101 iterations on that step without converging, with y2p
swinging between -0.8 and 2.2 V, and gave up. The step was cut to 2.5 ns,
and the next Newton run started from the last iterate of the failed one (bit
0.01 V, y2p -0.6 V), not from the last accepted point. On the way it put bit
at 28 V, and it converged in 28 iterations on the SR latch's other stable
state (bit 0.10 V, bitb 1.09 V). The truncation check rejected that point,
and the retry at 2.2 ns, starting from the flipped state, converged in three
iterations and was accepted. The flipped bit then switched the DAC for the
rest of phase 2, and y2 moved by 70 mV.

The flip is numerical. Nothing in the circuit can change the SR latch while
both detectors are low, and the same edge holds in the 200 ns run once its
first step is 0.5 ns (see the fix below).

The long step comes from the clock source. ngspice places the next
breakpoint of a pulse source from the time taken modulo the period. At the
start of some rises (t - td)/per rounds to just below a whole number, the
source takes itself to be at the end of the previous period, and no
breakpoint is set at the end of the rise. The first step after a breakpoint
is a tenth of the smaller of the previous step and the gap to the next
breakpoint, which is then the clk fall 3.3 us away, so the step becomes a
tenth of the step before the edge. With the 50 ns limit that was 5 ns and
the edges held, so the 50 ns limit, and not the charge tolerance, was what
kept the latches.

Fix
---

The bench adds Vedge, a pulse source into its own resistor whose period
starts at the end of each clk rise, so that the end of every rise is a
breakpoint whatever the rounding. With it the same deck ran at 200 ns and
1 us step limits with no flip and no "timestep too small". The flip counter
of the bench only looks outside the 300 ns after each rising clk edge, and a
flip in the first nanoseconds of the edge is counted because it comes before
clk crosses half the supply.
