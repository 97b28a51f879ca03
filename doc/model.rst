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

The noise of the first integrator is added to the input as two sequences,
OTA1's own n1[n] and the kT/C of Cs1 nk[n], so u[n] becomes
u[n] + n1[n] + nk[n] in the first line. They are kept apart because only the
first is chopped (see Chopped mode). With the defaults (t1 = d0 = 0.15, c2 = 0.15,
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
   * - n1[n], nk[n]
     - .noise of OTA1 at zero output, 1 Hz to 100 MHz, and kT/C of Cs1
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

The first two make n1[n], the OTA1 column of the sequence file, and the third
makes nk[n], the kT/C column, from its own seed. The bench prints the in-band
rms of each part beside the SNDR.

Spectrum
--------

``scripts/spectrum.py`` reads the bits as +-1. It applies a 4-term
Blackman-Harris window to 2^17 samples, which follow 1024 settling cycles.
The tone is at bin 29 (33.2 Hz) with an amplitude of 0.5 FS (-6 dBFS). The
tone takes bins 25 to 33 and DC takes bins 0 to 4. The noise is every other
bin up to bin 128 (146.5 Hz). The third harmonic (hd3_dbc) is the power in
bins 83 to 91 against the tone's. Those nine bins hold their share of the
noise too, so the script prints that share beside it (hd3_floor_dbc, from the
mean of the band's other bins), and a harmonic within a few dB of its floor
is not resolved. With noise, the floor is about -102 dBc at ss_hot, so a
harmonic near -100 dBc can only be read from a noise-free run.
``tests/spectrum_test.py`` checks it against sines with known noise, a tone
off a bin, a wrong tone bin, a known third harmonic (within 0.2 dB), a second
harmonic that must not be read as a third, noise alone, and garbled or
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

Chopped mode
------------

With ``chop`` high, OTA1's inputs and outputs are exchanged every period, so
its offset and its noise take the sign of the chopper state c[n], +1 straight
and -1 swapped, while Ci1, the load and Cs2 always see the same polarity. The
model carries the mode in two terms of the first line::

    y1[n+1] = y1[n] + c[n] o(c[n]) + t1 x[n] - d0 v[n] + b3 (x[n] - v[n])^3
              + d0 e1(y1[n]) + s1 y1[n]
    x[n]    = u[n] + c[n] n1[n] + nk[n]

Here o(+1) is offset_straight and o(-1) is offset_swapped. In the plain mode
c[n] is 1 and the offset term is t0, which gives the equations above.

The clock generator's divide-by-two is cleared by rst, so the chopper starts
every run in a known state. The SystemVerilog parameter CHOP_FIRST (1 for
straight, -1 for swapped) is the state of the first counted cycle, the one
that begins at the first counted decision. The model's first update after rst
is the reset's own phase 2, which takes the state before it. The circuit
must match this choice, and the model tests check the sequence both ways.

No charge run in the chopped mode exists yet, so both offset terms are
today's t0 from the plain charge run. Note that t0 also holds charge
injection and the leakage that reaches the summing nodes outside the
choppers, which chopping does not modulate, so the chopped model is
optimistic about offset until that run exists. The offset falls at DC or
fs/2 and so does not reach the SNDR.

The noise estimates of the chopped mode follow from the same .noise table.
Multiplying OTA1's sequence by c[n] moves each frequency f below fs/2 to
fs/2 - f, so its share in the band is the density between fs/2 - 146.5 Hz and
fs/2, where only the OTA's thermal floor is left. The folded thermal part and
kT/C are white and stay as they are. The bench prints the chopped figures
with the suffix ``_chop`` beside the plain ones, and they are estimates in
the same sense.

The figures below come from the model, with its terms from the block
simulations of the same run. They were printed by
``signoff sim signoff/ishotdeltasigma.toml model --corner C`` on commit
150de68, with every cell of the core extracted. ss_cold was not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - SNDR, -6 dBFS, plain / chopped (dB)
     - 92.40 / 95.00
     - 89.15 / 91.66
     - 92.59 / 95.82
   * - third harmonic, plain / chopped (dBc)
     - -99.1 / -98.1
     - -93.5 / -93.9
     - -102.2 / -100.8
   * - noise share in the harmonic's bins, plain / chopped (dBc)
     - -104.2 / -108.6
     - -101.8 / -106.3
     - -103.8 / -108.2
   * - kT/C in band, both modes (uV rms)
     - 4.65
     - 5.35
     - 5.35
   * - OTA1 below fs/2 in band, plain / chopped (uV rms)
     - 7.60 / 0.53
     - 9.30 / 0.70
     - 8.63 / 0.67
   * - OTA1 folded thermal, both modes (uV rms)
     - 3.59
     - 4.16
     - 4.16
   * - OTA1 in band, plain / chopped (uV rms)
     - 8.41 / 3.63
     - 10.18 / 4.22
     - 9.58 / 4.21
   * - total noise in band, plain / chopped (uV rms)
     - 9.61 / 5.90
     - 11.50 / 6.81
     - 10.97 / 6.81
   * - b3
     - 1.32e-5 +- 0.34e-5
     - -4.0e-5 +- 6.0e-5
     - 7.2e-6 +- 4.2e-5

At ss_hot the chopped estimate of 6.81 uV is within the mode's 7 uV budget,
and the chopped SNDR of 91.7 dB is just above its 91 dB target. There the
third harmonic, not the noise, sets what is left.

Third harmonic and its mend
---------------------------

At ss_hot OTA1's gain (from the model's e1 table) falls from 69 dB at the
centre to 60 dB at about 0.1 V on each output and 42 dB at 0.22 V, which is
where y1's peak of 0.41 FS puts it at -6 dBFS. The obvious mends are
a smaller y1 swing or a wider linear range of OTA1. ``make hd3-mend`` runs
the model bench at ss_hot, ff_hot and tt and then ``scripts/hd3_mend.tcl`` on each
run, which changes the model's parameters and reads the harmonic from
noise-free runs, because with noise its floor is about -102 dBc. It tries
two mends in the plain mode:

* (a) y1's swing scaled by k. Every charge of the first integrator (t0, t1,
  d0, b3 and both offset terms) scales with a1 = Cs1 / Ci1, and c2 rises by
  1 / k, so that c2 a1, d2 and with them the loop's noise transfer and
  stability stay as they are. Only the size of y1 changes.
* (b) OTA1's gain held over a wider output range. e1(y) becomes s e1(y / s),
  the same gain at the centre kept s times further out.

It also runs the present parameters with b3 set to zero (e1 alone) and with
e1 taken out (b3 alone). The table gives the noise-free harmonic in dBc.
It comes from commit 150de68's model bench runs at each corner (every cell
extracted), with the mend script run on each.

.. list-table::
   :header-rows: 1

   * - Case
     - y1 peak (FS), ss_hot
     - ss_hot
     - ss_hot, e1 alone
     - ff_hot
     - ff_hot, e1 alone
     - tt
     - tt, e1 alone
   * - present
     - 0.410
     - -93.8
     - -98.1
     - -103.9
     - -126.6
     - -99.6
     - -123.3
   * - b3 alone
     - 0.410
     - -89.3
     -
     - -105.5
     -
     - -100.1
     -
   * - (a) k = 0.85
     - 0.346
     - -91.4
     - -103.9
     - -105.2
     - -125.1
     - -100.2
     - -123.9
   * - (a) k = 0.7
     - 0.285
     - -90.3
     - -111.1
     - -105.8
     - -122.4
     - -100.1
     - -119.2
   * - (a) k = 0.5
     - 0.205
     - -89.5
     - -125.9
     - -105.9
     - -118.7
     - -100.2
     - -119.1
   * - (b) s = 1.25
     - 0.408
     - -91.3
     - -103.9
     - -105.0
     - -123.5
     - -100.1
     - -118.8
   * - (b) s = 1.5
     - 0.410
     - -90.5
     - -109.0
     - -105.8
     - -120.7
     - -100.1
     - -120.1

With neither term, the record's own floor is -118.7 dBc at ss_hot, -120.0
at ff_hot and -120.7 at tt, so figures below about -118 dBc are not
resolved. The CSV files in doc/plots/ (hd3_mend_CORNER.csv) also hold the
noisy harmonic, its floor and the SNDR of each case.

Both mends do what they should to e1's own harmonic at ss_hot. It falls from
-98.1 dBc to -103.9 with k = 0.85 (0.19 V on each output) or with the gain
held 1.25 times wider, and to -111 with k = 0.7. At ff_hot and tt, e1's part
is already at the floor. But the model's harmonic is mostly not e1's. It is
the settling term b3 (x - v)^3, whose product -3 b3 u^2 v carries a cubic
of the input because the bit follows the input in band. With e1 unchanged, a
b3 of about 1.2e-5 in either sign gives -100 dBc. At tt b3 is resolved
(1.32e-5 +- 0.34e-5) and gives -100.1 of the -99.6 dBc. At ss_hot the fitted b3
(-4.0e-5) alone gives -89.3 dBc, and e1's harmonic partly cancels it, which
is why either mend makes the sum worse there. The mends above keep b3 / t1 as
it is, which is the pessimistic reading, because a smaller y1 step also
means less slewing.

At the hot corners b3 is not resolved. Its standard error from the charge
run is 6.0e-5 at ss_hot and 4.2e-5 at ff_hot. Scratch runs of the same
model with b3 at each end of one standard error gave -83.0 and -90.6 dBc at
ss_hot and -91.2 and -87.8 dBc at ff_hot, against -93.8 and -103.9 at the
fitted values. The CI run of e4052a7 had b3 = 3.1e-5 at ff_hot, which alone
explains the -92 dBc that such runs have printed there. So the model cannot
show whether the harmonic at the hot corners is under -100 dBc, and it cannot
yet choose a mend for it. The charge run would have to resolve b3 to about
4e-6 at the hot corners, where its 48 cycles leave a residual of 1e-4 FS a
cycle (see *Free polynomial fit of the charge run* among the design
failures).

Of the two mends, the budgets favour (a), made by raising Ci1 rather than
lowering Cs1. With k = 0.85 that is Ci1 = 11.8 pF on each half, and c2 =
0.176 from Ci2 = 0.85 pF with Cd2 = 38 fF, so that d2 stays 0.045 and OTA1's
load does not grow. kT/C stays at 5.35 uV. Lowering Cs1 to 1.275 pF instead
raises kT/C to 5.80 uV and the chopped mode's estimate at ss_hot to 7.17 uV,
over its 7 uV budget. The larger Ci1 adds 18 % to Ci1's area and raises the
phase 2 feedback factor from 0.85 to about 0.87, so the first integrator's
loop margins must be run again. Mend (b) asks the folded cascode for its
centre gain out to 0.22 V or more on each output at 1.08 V. That takes
cascode headroom, and with it gain or current, at ss_hot, where the gain row
is closest (69.4 dB against 60). Neither mend is built. Both leave
b3, which must first be resolved at the hot corners and then, at tt, brought
below about 1.2e-5.
