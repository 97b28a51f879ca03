Comparator offset from its first drawing
========================================

Failure
-------

The first drawing of ``comparator`` passed DRC and LVS, but on its extracted
netlist ``signoff sim signoff/ishotdeltasigma.toml comparator_check --corner
tt`` stopped with "the measure t_bit found nothing". The bit went high on the
+1 mV cycles and stayed high on the -1 mV cycles, so the extracted
comparator had more than 1 mV of offset towards outp. With ``clockgen`` from
its schematic the result was the same, so the comparator's own wiring was
the cause.

Cause
-----

The StrongARM's devices were mirrored, but some of its wiring was not.
strobe had one spine, on the right, so its tracks in the core rows ran from
the left devices to the right edge. drainn coupled 0.35 fF to strobe and
drainp 0.21 fF, and the rising strobe kicked drainn up more at the start of
each evaluation, which delayed outn. The cross-coupled outputs cross the
centre line in both core rows on tracks at different heights, and their
neighbours differed: in the lower row outn lay beside the input track and
in the upper row outp lay beside strobe over a shorter length. outn coupled
0.24 to 0.28 fF to the inputs and outp 0.05 to 0.08 fF. A kick of a few
hundred aF on a 20 fF output node at the start of regeneration is worth
about a millivolt at the input.

Fix
---

strobe has a spine on each side, so its tracks span the core symmetrically.
In the gate channels of the two core rows the output tracks lie between a
vss and a vdd shield track, in swapped order, and strobe and the inputs lie
below the shields. drainp and drainn now couple 0.349 fF each to strobe,
outp and outn 0.59 and 0.58 fF, and their totals agree within 0.02 fF.
``comparator_check`` at tt then resolves every decision (resolve_ns 4.09,
decisions_ok 1, extracted comparator, clock generator and DAC drive).
