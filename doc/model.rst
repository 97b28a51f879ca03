Loop model
==========

Equations
---------

The transistor modulator takes about 8 CPU minutes for 132 clock cycles, so
the SNDR row, which needs a 2^17-sample record, is read from a real-number
model of the loop (model/modulator_model.sv). It makes one update per clock.
Signals are fractions of full scale (VDD differential), and v is +1 for a
bit of 1::

    y1[n+1] = y1[n] + t0 + t1 u[n] - d0 v[n] + b3 (u[n] - v[n])^3
              + d0 e1(y1[n]) + s1 y1[n]
    y2[n+1] = y2[n] + k2 + c2 y1[n] - d2 v[n] + (c2 + d2) e2(y2[n]) + s2 y2[n]
    v[n+1]  = sign(y2[n+1])

The noise n[n] of the first integrator is added to the input, so u[n] becomes
u[n] + n[n] in the first line. With the defaults (t1 = d0 = 0.15, c2 = 0.15,
d2 = 0.045, every other term zero) these are the loop equations of the
architecture. The model starts from the circuit's reset state, with both
integrators at zero and the bit held at 0. Its first update after rst
integrates with v = -1, as the circuit's last reset phase 2 does, so the first
counted decision sees y2 = +d2.

Where each term comes from
--------------------------

Every term is measured at the corner, on every run of the ``model`` bench, by
``scripts/model_blocks.tcl``. The bench simulates the blocks through the
corner's header and netlist, so ota1, sc1 and bias are their extracted
layouts and the other blocks their schematics. Nothing is cached.

.. list-table::
   :header-rows: 1

   * - Term
     - Block simulation
   * - e1(y), e2(y)
     - DC sweep of each OTA, open loop with its load, output common mode held
       at vdd/2 by a bench servo (benches/model_static.sp). The summing-node
       error against the output, in 41 rows from -0.5 to +0.5 FS, with the
       error at zero output taken off.
   * - t0, t1, d0, b3, s1
     - Charge run (benches/model_charge.sp). Both integrators with the real
       clock generator, DAC drive and comparator load, from a supply ramp and
       reset, for 48 cycles. The input and the bit come from bench sources.
       The input takes one of five levels (-0.5 to +0.5 FS) each cycle, drawn
       by a fixed-seed generator, and the bit follows the ideal loop, so y1
       and y2 stay in range while the input, the bit and y1 vary apart. The
       step of y1 in each cycle, less d0 e1(y1), is fitted by least squares.
   * - c2, d2, k2, s2
     - The same run, the step of y2, less (c2 + d2) e2(y2).
   * - n[n]
     - .noise of OTA1 at zero output, 1 Hz to 100 MHz, plus kT/C of Cs1
       (scripts/noise_sequence.py). See Noise below.

The charge fit has one more term, the step of the input in mid phase 2 times
a coefficient. The bench steps the input there, and the coupling of each
plate to its own half's summing node carries it in (1.5 fF in the mirrored
sc1, 35 fF across the halves in the first drawing). A slow input never shows
it, so the model leaves it out. The fit also prints
the standard error of each term.

The leakage of the operating sequence reaches the model through the charge
run, which holds every switch, dummy and hold node of the circuit at its
corner's temperature. The static deck also measures both leakage terms of
the operating states on their own, as a check. These are the charge that
reaches the summing nodes over one period with y1 held at +0.5 FS
(leak_charge_fc), and the error of the voltage sampled on Cs1 at the end of
phase 1 with the input at 0.5 FS (leak_sample_uv). At ff_hot they are
-0.017 fC and -3.6 µV, which is 1.1e-6 and 2.7e-6 of full scale.

Noise
-----

ngspice's devices are silent in a transient, so every noise figure here is an
estimate from .noise plus kT/C, not a measurement of the clocked circuit.
The sequence that the model replays has three parts:

* OTA1's input-referred density from .noise, below fs/2, shaped from a
  fixed-seed Gaussian sequence. Flicker counts from 1 Hz, and nothing below
  1 Hz is added.
* OTA1's density above fs/2, passed by the phase 2 loop (feedback factor
  0.85, ``|T|^2 = (bA)^2 / (1 + (bA)^2)``) and folded into the band as white noise.
* kT/C of Cs1, 4kT/Cs1 per sample, white.

The bench prints the in-band rms of each part beside the SNDR.

Spectrum
--------

``scripts/spectrum.py`` reads the bits as +-1. It applies a 4-term
Blackman-Harris window to 2^17 samples, which follow 1024 settling cycles.
The tone is at bin 29 (33.2 Hz) with an amplitude of 0.5 FS (-6 dBFS). The
tone takes bins 25 to 33 and DC takes bins 0 to 4. The noise is every other
bin up to bin 128 (146.5 Hz). ``tests/spectrum_test.py`` checks it against
sines with known noise, a tone off a bin, a wrong tone bin and garbled or
missing bits.

Results
-------

The figures come from the model, with its terms from the block simulations of
the same run. They were printed by the ``model`` bench in the clean-clone CI
run of commit e4052a7, with ota1, sc1 and bias extracted and the other blocks
as schematics. ``signoff sim signoff/ishotdeltasigma.toml model --corner C``
prints the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR, -6 dBFS (dB)
     - 91.2
     - 93.8
     - 88.5
     - 89.9
   * - kT/C in band (uV rms)
     - 4.65
     - 4.10
     - 5.35
     - 5.35
   * - OTA1 in band, flicker and thermal (uV rms)
     - 8.40
     - 7.45
     - 10.17
     - 9.56
   * - of which folded thermal (uV rms)
     - 3.56
     - 3.12
     - 4.12
     - 4.12
   * - total noise in band (uV rms)
     - 9.59
     - 8.50
     - 11.49
     - 10.96
   * - t1, d0
     - 0.1516, 0.1516
     - 0.1515, 0.1515
     - 0.1514, 0.1514
     - 0.1516, 0.1517
   * - b3
     - 2.6e-5 +- 0.5e-5
     - 6.9e-6 +- 3.5e-6
     - -4.3e-5 +- 6.9e-5
     - 3.1e-5 +- 6.6e-5
   * - s1 (per period)
     - 8.1e-4
     - 7.5e-4
     - 9.6e-4
     - 1.05e-3
   * - c2, d2
     - 0.1499, 0.0449
     - 0.1500, 0.0449
     - 0.1499, 0.0449
     - 0.1496, 0.0448
   * - fit residual of y1 (FS)
     - 7.7e-6
     - 5.6e-6
     - 1.1e-4
     - 1.1e-4
   * - summing-node leakage charge at 0.5 FS (fC per period)
     - 0.0002
     - 0.0001
     - -0.013
     - -0.017
   * - sampled-voltage error at 0.5 FS (uV)
     - -0.06
     - -0.01
     - -0.17
     - -3.59

Model against transistors, the ``modulator`` bench: the model without noise,
with the terms of its own block simulations, gives the same fraction of ones
over 128 cycles as the transistors at -0.5, 0, +0.25 and +0.5 FS at tt. At
-0.25 FS it gives 0.383 against 0.375, one bit in 128 (model_ones_error
0.0078, CI run of e4052a7). CI runs +0.25 FS alone at the other corners,
where the error is 0. Design runs of the same bench with all five inputs
(``signoff sim``, sources of commit 3c3a9d5 with the input list widened in a scratch
copy) give 0 at ss_cold, ss_hot and ff_hot.

SNDR is set by noise at every corner. The worst corner is ss_hot, where
OTA1's flicker (9.3 µV in band) is the largest part.

In the first drawing of sc1 the first integrator's step grew with its own
state, s1 = 7.5e-4 to 1.05e-3 of y1 per period, which put the integrator's
pole at about 1.001 instead of below 1. The cause was a switched-capacitor
path across the halves. The top plate of Cs1 on one half (topp) ran beside
the CMFB refresh plate of the other half (refresh_out_n), 16.5 fF. That plate
sits at vcm in phase 1 and at outn in phase 2, when topp joins sump, so each
period it puts about 16.5 fF x y1 / 2 on the summing node with the sign of
positive feedback. With the schematic sc1 the model bench at tt gave
s1 = 2.6e-5 +- 0.7e-5. With the six largest couplings between the halves
of the extracted cell added (outp-outn, outp-sumn, outn-sump, sump-sumn,
topp-topn, platep-platen, 20 to 100 fF) it gave 1.0e-5, and with the
16.5 fF alone 8.5e-4, against 8.3e-4 with only sc1 extracted (scratch copies
of the sources of commit fff3c3f, ``signoff sim`` of ``model`` at tt). The
mirrored sc1 keeps every net of a half within that half, and s1 is now
2.0e-5 +- 1.4e-5 at tt, -2.0e-5 +- 3.2e-5 at ss_cold, 2.0e-4 +- 2.0e-4 at
ss_hot and 4.9e-5 +- 1.4e-4 at ff_hot (CI run of 069ef3b), within one or two
standard errors of zero. The OTA's finite gain (e1) and the summing-node
leakage pull the other way, by less than 1e-4.

At the hot corners the fit leaves 1.1e-4 FS per cycle, ten times more than
at tt. This is what limits how well the charge run resolves the
nonlinearity. See *Free polynomial fit of the charge run* among the design
failures.
