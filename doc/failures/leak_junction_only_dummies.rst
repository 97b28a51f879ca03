Leakage ratio with junction-only dummies
========================================

What failed
-----------

Attempt 2 on the leak_ratio row put a junction-only dummy beside every
switch on the sampling plates, with its source on the same node as its
drain, so that its channel carries nothing. It gave a leak_ratio of 0.891 at
ff_hot on the extracted ``sc1`` and 0.884 on the schematic, against at least
10. At tt the schematic gave 0.649.

The five fixed-seed mismatch samples of the leak_ratio_mismatch row at
ff_hot (``signoff sim signoff/ishotdeltasigma.toml int1_leak --corner
ff_hot``, sources of commit fff3c3f, with and without ``--schematic``):

.. list-table::
   :header-rows: 1

   * - Sample
     - Bare Qp - Qn, schematic (fC)
     - With dummies, schematic (fC)
     - leak_ratio, schematic
     - Bare Qp - Qn, extracted (fC)
     - With dummies, extracted (fC)
     - leak_ratio, extracted
   * - nominal
     - -3.15
     - -3.57
     - 0.884
     - -3.13
     - -3.51
     - 0.891
   * - 1
     - -4.67
     - -3.58
     - 1.30
     - -5.37
     - -5.65
     - 0.950
   * - 2
     - -1.21
     - -2.58
     - 0.471
     - -2.52
     - -20.2
     - 0.124
   * - 3
     - -2.46
     - +1.92
     - 1.28
     - -0.45
     - +1.25
     - 0.361
   * - 4
     - +3.19
     - -15.6
     - 0.205
     - -11.0
     - -13.4
     - 0.818
   * - 5
     - -0.26
     - +7.77
     - 0.034
     - +1.13
     - -0.44
     - 2.56

The ratio is the magnitude of the bare charge over that with dummies. The
extracted layout draws every finger with its own mismatch, so its samples
differ from the schematic's.

Cause
-----

A junction-only dummy is still a passive element on the node. Its n+ drain
takes more current to the substrate as the plate rises, and its p+ drain in
a well at vdd puts less current in, so both add conductance of the sign that
the plate already has. The differential charge of the row is exactly the part
of the leakage that follows the held voltage, so such a dummy can only add to
it. At ff_hot that charge is mostly the channel current of the two DAC
switches at Vgs = 0, four orders of magnitude above the junction currents
that the dummies were sized to cancel.

Fix
---

The dummies left the plates when the leakage twin came in (see *Leakage on
the hold nodes*). The twin holds a copy of each DAC switch on a node that a
follower keeps at the plate's voltage and returns its current to the plate,
which no passive dummy can do.
