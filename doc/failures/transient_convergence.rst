Transients stopping with "timestep too small"
=============================================

Failure
-------

Transients with the whole loop stopped with "timestep too small" at some
clock edges, always 25 to 35 ns after an edge, where the clock generator's
delay stages cross their thresholds. The node named was vdd in the modulator
bench and a bias node (ibias_t, vbnc) in the integrator benches. Examples,
all schematic runs of our own:

- modulator, reltol=1e-3, chgtol=1e-16, 1 Ohm supply resistance with 100 nF
  of decoupling: stopped at 146.7 us (ss_hot) and 443.4 us (tt).
- int2_loop at ss_hot, reltol=1e-3: stopped at 73.4 us. With reltol=1e-4 the
  same deck crawled and was stopped by signoff after 30 minutes.
- modulator with reltol=1e-4: ran at all four corners, in 38 to 44 CPU
  minutes each.

Cause
-----

Newton fails to converge at a step that lands on the threshold of a slow,
capacitor-loaded delay stage in the clock generator, and a smaller step does
not help because the previous accepted point is already slightly off. Which
edge it hits moves with any change to the deck, so the failures look random.
The PSP models loaded through OSDI get no junction gmin or voltage limiting
from ngspice that would steady such an iteration.

Fix
---

- The transient decks (modulator, int1_loop, int2_loop) set rshunt=1e12,
  1 TOhm from every node to ground. At 125 C the off switches on every hold
  node leak nA, so 1 pA more does not move a figure. int1_leak does not set
  it. With rshunt alone int2_loop at ss_hot ran through at reltol=1e-3, but
  the modulator still stopped at 740 us at ss_hot and int2_loop at 56.7 us
  at tt, again at the clock generator's delay stages.
- The spice options carry trtol=1 (default 7), so that the step control
  crosses the slow delay-stage ramps in short steps. The int2_loop deck that
  had stopped at 56.7 us then ran through, with c2 = 0.1499 and d2 = 0.0449.
  This doubles the time points of a transient.
- The modulator bench drives vdd straight from its source. With the supply
  behind 1 Ohm, vdd was the node where Newton gave up.
- The loop copy of int1_loop and int2_loop goes dark during the transient
  (its sources at zero, its inductors at 1 nH), so that it cannot ring or
  stall the step control.
- reltol stays at 1e-3 with chgtol=1e-16 (see *Latches flipping in the
  modulator transient*). reltol=1e-4 alone ran the modulator at every corner
  but took 38 to 44 CPU minutes for each, and it left int2_loop at ss_hot
  crawling.

gmin=1e-10 also cured one ss_hot case, but it puts 100 pA across every
junction, which is more than the leakage that the design compensates at tt,
so it was not kept. The clock generator's slow delay stages are the common
trigger, and a delay line built from fast stages is the fix to try next.

The clock generator has since been rebuilt from fast stages, and the
modulator deck runs with options of its own (see *Modulator transient far
over its CPU budget*). The block and loop benches keep the options above.
