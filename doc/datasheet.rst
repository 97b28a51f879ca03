ishotdeltasigma datasheet
=========================

ishotdeltasigma is the measurement modulator of an automotive
microcontroller's precision channel, for a bridge or thermocouple on an
engine-bay board. It is a second-order, single-bit, discrete-time delta-sigma
modulator with a sinc3 decimator by 512. It is built in IHP SG13G2 with
1.2 V sg13_lv devices and clocked at 150 kHz, so the signal band is
146.5 Hz. Full scale is the supply, differential, because the feedback DAC
switches between the rails. Hot hold nodes leak, so every pass device and
every current-carrying device on a high-impedance node has an off-state dummy
beside it. Each OTA's input pair has a sense dummy: ota2 mirrors its current
by four into the tail, and ota1 divides it by four.
On the two sampling plates a leakage twin returns the DAC switches' current:
an off copy of each switch sits on a node that a follower holds at the input
voltage, and a mirror puts the copy's current back on the plate.

Block diagram
-------------

::

              +--------+     +--------+     +------------+
   inp, inn --| sc1 +  |--y1-| sc2 +  |--y2-| comparator |--+-- bit --> sinc3 --> data[27:0], valid
              |  ota1  |     |  ota2  |     +------------+  |           decimator
              +--------+     +--------+            ^        |
                 ^  ^           ^  ^               | phi1   |
                 |  +-----------|--+---- dacdrive -|--------+
                 |   DAC plates |                  |
    clk, rst ----+-- clockgen --+------------------+
    ibias -------- bias ----> vb* to both OTAs
                   reference -> vcm = VDD/2, vcmi = 0.4 VDD, vlift = 0.1 VDD

The loop is a cascade of two delaying integrators with feedback from the bit
to both: y1 += 0.15 (u - v), y2 += 0.15 y1 - 0.045 v, v = sign y2. The first
integrator has ten times the second's capacitors (Cs1 = 1.5 pF, Ci1 = 10 pF
each half).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - in
     - differential input, common mode VDD/2, full scale +-VDD differential
   * - clk
     - in
     - 150 kHz, 50 %, phase 1 while high
   * - rst
     - in
     - reset, active high. Release it while clk is high.
   * - ibias
     - in
     - 2 uA sunk into a diode-connected NMOS, sourced from vdd
   * - bit
     - out
     - bitstream, 1 for a positive decision, stable at the falling edge of clk
   * - decimator clk
     - in
     - the modulator clock, inverted, so that bit is taken where it is stable
   * - decimator rst_n
     - in
     - asynchronous reset, active low
   * - decimator bit_in
     - in
     - the modulator's bit (``bit`` is a keyword of SystemVerilog)
   * - decimator data[27:0]
     - out
     - sinc3 output word, unsigned. Zero ones gives 0, all ones gives 2^27.
   * - decimator valid
     - out
     - high for one clock with each new word, every 512 clocks

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - clock
     - 150 kHz from the system, with real edges
   * - bias current
     - 2 uA from the system. Every bias derives from it, so there is no start-up circuit.
   * - input source
     - 1 kOhm with 10 pF to ground on each input, as in the testbenches

Every figure is taken at four corners: tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C). The slow corners
take the kit's worst-case resistors and capacitors and ff_hot its best-case
ones.

Performance
-----------

Each figure names its source. "Extracted" means that every cell of the core
is simulated from its drawn layout (capacitance extraction). "Model" is the
real-number loop model, with its terms from block simulations made in the
same run (see doc/model.rst). ``signoff sim signoff/ishotdeltasigma.toml BENCH --corner C``
with the bench in the last column gives each figure at its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Bench
   * - Ones over 128 cycles at +0.25 FS
     - 0.595 to 0.655
     - 0.633
     - 0.625
     - 0.625
     - 0.625
     - extracted
     - ``modulator``
   * - Analog power (uW)
     - 75 at most, at tt
     - 22.4
     - 18.5
     - 20.1
     - 28.2
     - extracted
     - ``modulator``
   * - OTA1 DC gain (dB)
     - 60 at least
     - 77.1
     - 79.1
     - 69.4
     - 71.9
     - extracted
     - ``ota1_ac``
   * - First integrator phase margin (deg)
     - 55 at least
     - 86.4
     - 87.4
     - 86.9
     - 86.2
     - extracted
     - ``int1_loop``
   * - First integrator CM phase margin (deg)
     - 55 at least
     - 88.1
     - 85.8
     - 88.3
     - 88.1
     - extracted
     - ``int1_loop``
   * - Second integrator phase margin (deg)
     - 55 at least
     - 84.7
     - 84.9
     - 85.0
     - 84.5
     - extracted
     - ``int2_loop``
   * - Second integrator CM phase margin (deg)
     - 55 at least
     - 85.7
     - 82.6
     - 86.0
     - 87.0
     - extracted
     - ``int2_loop``
   * - Leakage ratio, 0.5 FS held
     - 10 at least, at ff_hot
     - 
     - 
     - 
     - 1515
     - extracted
     - ``int1_leak``
   * - Leakage ratio, five mismatch samples
     - 10 at least, at ff_hot
     - 
     - 
     - 
     - 0.081 to 7.36, out of reach
     - extracted
     - ``int1_leak``
   * - Leakage twin, lowest follower phase margin (deg)
     - 55 at least
     - 88.7
     - none (no DC point)
     - 81.0
     - 62.2
     - extracted
     - ``twin_loop``
   * - SNDR, -6 dBFS, 146.5 Hz (dB)
     - 80 at least (88 stretch)
     - 92.4
     - 93.3
     - 89.1
     - 92.6
     - model
     - ``model``
   * - In-band noise, estimate from .noise and kT/C (uV rms)
     - 
     - 9.6
     - 8.5
     - 11.5
     - 11.0
     - model
     - ``model``
   * - Ones, model against transistors (largest difference)
     - 0.03 at most
     - 0
     - 0
     - 0
     - 0
     - model and extracted
     - ``modulator``

These figures are from the clean-clone CI run of commit 5b87e2d. At
ss_cold, ss_hot and ff_hot that run compares the model with the transistors
at +0.25 FS alone. The leakage ratio holds 1515 at ff_hot against the row's
10. Over the five mismatch samples it runs from 0.081 to 7.36, below the
row's 10, because each DAC switch and its copy draw their own thresholds,
and that row is out of reach (doc/leakage.rst). At -40 C the twin's currents
are a few fA and its followers do not regulate, so its loop has no operating
point to measure there. The summing nodes of the first integrator dip to
0.069 V at the fast, hot, low-supply crossing, against the 0.1 V budget
(int1_loop at that crossing on the mirrored sc1 before its twin was drawn;
doc/corners.rst holds the figures of the first drawing, 0.095 V).

The leakage twin's figures are taken at 0.5 FS held (``int1_leak``). As the
input rises, the low plate comes near vlift (0.1 VDD), and the NMOS stacks of
its up follower to vlift lose headroom before the plate reaches vlift. At
0.8 FS held, at ff_hot, the twin's plates leak more than those of sc1_bare
without a twin: a failing case, the ``int1_leak`` hold with its input moved,
which no bench of the project runs. The twin's four followers draw 0.14 uA at
tt (twin_loop, extracted).

Curves
------

.. figure:: plots/spectrum_ss_hot.png

   Output spectrum of the model at ss_hot, the worst corner, for a -6 dBFS
   sine at 33.2 Hz (2^17 samples, Blackman-Harris window, ``make plots``).

.. figure:: plots/sndr_levels_ss_hot.png

   Model SNDR against input level at ss_hot (``make plots``; the table is
   doc/plots/sndr_levels_ss_hot.csv). The peak is 88.7 dB at
   -6 dBFS. SNDR stays above 80 dB from about -17 dBFS (by interpolation) to
   -1 dBFS, falls to 63 dB at 0 dBFS where the loop overloads, and runs
   1 dB per dB below -20 dBFS (17.0 dB at -80 dBFS). The model's terms are
   taken within +-0.5 FS, so above -6 dBFS the curve leaves out the leakage
   twin's loss of headroom.

.. figure:: layout/sc1.png

   The drawn first integrator's capacitor array and switches (sc1). Its OTA
   is in layout/ota1.png and the bias cell in layout/bias.png.

Decimator
---------

The decimator is a sinc3 filter by 512 in Hogenauer form
(rtl/sinc3_decimator.sv). Three integrators run at 150 kHz on the bit taken
as 0 or 1. Every 512th clock, three combs difference the last integrator
against its value 512 clocks before. The registers are 28 bits wide
(1 + 3 log2 512) and wrap, which the combs undo. A word is valid after
three output periods (10.2 ms) from reset. It reads (1 + u) 2^26 for a DC
input u in fractions of full scale.

The decimator's bench (``decimator``) feeds the model's bitstream into the
RTL in Icarus and compares each word with a direct sum of the bits over the
1534-tap sinc3 kernel. A second testbench drives every input to unknown before
and during reset and counts unknown outputs after it. The RTL goes through
the kit's stock OpenROAD flow for sg13g2_stdcell (``decimator_flow``,
flow/config.mk). It is timed at the slow and the fast Liberty corner, each
alone, with a 5 % derate. Hold sets the slack at this clock rate, not setup.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Words that differ from the direct sum
     - 0
     - 0 of 509
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst slack, slow corner, 5 % derate (ns)
     - 0 at least
     - 0.364 (hold; setup 3328)
   * - Worst slack, fast corner, 5 % derate (ns)
     - 0 at least
     - 0.112 (hold; setup 3331)
   * - Cells, area
     -
     - 1978, 29,831 um2

These are from the same CI run (``decimator`` and ``decimator_flow``).

Changes from the published 180 nm SOI design
--------------------------------------------

The design starts from a second-order discrete-time delta-sigma ADC for
operation up to 250 C in a 180 nm partially depleted SOI CMOS process
(journal article, Sections II and IV). It keeps that design's architecture:
folded-cascode OTAs with dynamic switched-capacitor CMFB, a StrongARM
comparator with an SR latch, first-stage capacitors ten times the second's,
and dummy-transistor junction-leakage compensation. ota2 keeps the
input-pair dummy mirrored by four into the tail. These things changed, for
these reasons:

* In ota1 the input pair's sense device is a whole copy of one input device,
  with both diffusions on the mirror input at about 1.2 V of reverse bias
  against about 0.5 V on the tail. It therefore collects about four times
  the tail's junction current, and its mirror divides by four instead of
  multiplying.
* Bulk junctions leak into wells and substrate, where the buried oxide
  blocked them. A drain junction here carries current to the substrate or
  from its well, and at 125 C an off channel leaks four to five orders more
  than a junction. So a dummy ratioed for junction current cannot cancel the
  channel current, and a rail-tied dummy cannot cancel a leakage that depends
  on the held voltage. The sampling plates therefore carry an active twin
  that returns the DAC switches' own current (doc/leakage.rst).
* The core runs at 1.2 V, not 1.8 V, on the thin-oxide sg13_lv devices. So
  the OTA output swing, the summing-node excursion at the DAC step and the
  switch resistance were budgeted at 1.08 V.
* The top temperature is 125 C, where the kit's models hold, not 250 C.
* The gate booster is dropped, because 200 mV beyond the rails overstresses
  thin oxide. Every rail-driven switch must therefore meet the slow corner
  (ss_cold, 1.08 V). The input and summing switches are transmission gates,
  and the top plates sit at 0.4 VDD.

Later work
----------

* A chopped first integrator, to take OTA1's flicker noise (9.3 uV of the
  11.5 uV in band at ss_hot) out of the band.
* An on-chip bias with its own start-up, in place of the 2 uA from the
  system.
