Integrator not cleared at reset release
=======================================

What failed
-----------

The first sc1 reset tied each output to vcm through a 1 um transmission gate
and each summing node to vcmi through a 0.5 um NMOS. At ss_cold, with a
behavioural OTA in a scratch transient, y1 was still 34 mV at the release of
rst instead of zero (48 mV at the end of a reset phase 1).

Cause
-----

The DAC keeps running during reset, so every phase 2 dumps the Cs1 charge
into the summing nodes. The 30 kOhm NMOS let them move, the OTA integrated
the difference onto Ci1, and the 150 kOhm output gates (ss_cold, mid-supply)
could not pull the outputs back within the phase.

Fix
---

The halves are now equalised directly: sump to sumn through a 2 um / 2 um
gate (5 kOhm at vcmi, ss_cold) and outp to outn through a 2 um / 4 um gate
(28 kOhm at vcm, ss_cold). The ties to vcm and vcmi stay, smaller, to set the
common modes. In the same kind of run y1 at release is 0.1 mV or less with
the behavioural OTA (tt, ss_cold, ff_hot) and at most 1.7 mV with OTA1 (tt,
ss_cold, ss_hot, ff_hot). sc2 uses the same scheme.
