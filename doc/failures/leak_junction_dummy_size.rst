Leakage ratio against the size of the junction-only dummies
===========================================================

What failed
-----------

Attempt 3 on the leak_ratio row scaled every junction-only dummy of
attempt 2 by 0, 1 and 2 (0.15 um at least) to see whether any size helps.
The ratio fell as the dummies grew, from 1.000 with none to 0.884 and 0.787
at ff_hot (schematic), and from 1.000 to 0.649 and 0.478 at tt, against at
least 10.

The five fixed-seed mismatch samples at ff_hot with the dummies at twice
their size (``signoff sim signoff/ishotdeltasigma.toml int1_leak --corner
ff_hot --schematic`` on a scratch copy of the sources of commit fff3c3f with
every ``sc1`` dummy width doubled):

.. list-table::
   :header-rows: 1

   * - Sample
     - Bare Qp - Qn (fC)
     - With dummies (fC)
     - leak_ratio
   * - nominal
     - -3.15
     - -4.01
     - 0.787
   * - 1
     - -4.67
     - -4.03
     - 1.16
   * - 2
     - -1.21
     - -3.02
     - 0.402
   * - 3
     - -2.46
     - +1.47
     - 1.67
   * - 4
     - +3.19
     - -16.0
     - 0.199
   * - 5
     - -0.26
     - +7.33
     - 0.036

With no dummies the ratio is 1 by definition, in every sample.

Cause
-----

As in attempt 2, each dummy adds conductance of the same sign as the plate's
own, so the ratio can only fall with size, and its best value is the 1 of no
dummies at all. The samples only move within the spread that the DAC NMOS
threshold sets on the bare plate (see *Leakage on the hold nodes*, mismatch).

Fix
---

None at any size. The leakage twin replaces the passive dummies on the
plates.
