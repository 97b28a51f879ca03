Free polynomial fit of the charge run
=====================================

Failure
-------

The first model took the first integrator's step as a free polynomial,
t0 + t1 u + t2 u^2 + t3 u^3 - v (d0 + d1 u + d2u u^2) + s1 y1, fitted to a
charge run that held each of five input levels for eight cycles. The model
bench then read 83.4 dB at tt and 69.4 dB at ss_hot. Without the cubic term
the same runs gave 93.8 dB at tt, set by noise. The u^3 coefficient came out
as -1.5e-4 at tt with the modulator's tolerances, -4.7e-4 at tt with
chgtol=1e-16 and trtol=1, and -1.5e-3 at ss_hot.

Cause
-----

The fit replayed its own noise as distortion. Each step carries an error of
about 1e-5 FS at tt and 1e-4 FS at ss_hot from the simulation, and with long
runs of one level, y1 followed the input. The cycles of large y1 were the
cycles at u = +-0.5. With the level drawn anew each cycle, the ss_hot fit gives
-7.3e-4 +- 7.2e-4 for the u^3 term, which is zero within one standard error,
and the other free terms are no better resolved.

Fix
---

The level now changes every cycle, from a fixed-seed generator. The fit keeps
the terms that the circuit predicts and the run resolves: linear in the input
and the bit, a cubic in the DAC step u - v for the settling (b3, whose
leverage is 27 times that of u^3), the state term, and a term in the input
step. Each term is printed with its standard error. At tt b3 is
2.6e-5 +- 0.5e-5, and at ss_hot -4.3e-5 +- 6.9e-5. A u^3 term below about 1e-3
at the hot corners cannot be resolved by this run. That bound is the
resolution of the model's distortion there.
