Corner crossings
================

The specification holds every row at four corners: tt, ss at -40 C and at
125 C with 1.08 V, and ff at 125 C with 1.32 V, with worst-case passives on
the slow corners and best-case passives on the fast one. Those corners tie
the supply and the passives to the process. A real part can see the slow
process with a high supply in the cold, the fast process with a low supply in
the heat, and passives that drift the other way from the transistors. We run
each block's shortest benches at four such crossings outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - worst case
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - best case
   * - ss_hot_fast_passives
     - ss
     - 1.08
     - 125
     - best case
   * - ff_hot_slow_passives
     - ff
     - 1.32
     - 125
     - worst case

The corners are in ``signoff/crossings/crossings.toml``, which ``make
crossings`` runs bench by bench with ``signoff sim``. It has no rows, so
nothing there is judged, and CI does not run it. The drawn first integrator
is simulated from its extracted layout, as in the main configuration. The
figures below come from those runs on the committed sources.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit or budget
     - ss_cold_high
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_hot_slow_passives
   * - ``ota1_ac``, DC gain (dB)
     - at least 60
     - 81.5
     - 69.2
     - 69.4
     - 71.9
   * - ``ota1_ac``, input noise 1 to 146.5 Hz (uV rms)
     - 10 (budget)
     - 6.71
     - 8.64
     - 9.27
     - 8.60
   * - ``int1_loop``, phase margin, differential and common mode (deg)
     - at least 55
     - 86.7, 87.8
     - 86.4, 88.0
     - 86.5, 87.9
     - 86.8, 88.0
   * - ``int1_loop``, summing nodes at the 1.5 FS DAC step (V)
     - 0.1 from the rails (budget)
     - 0.260 to 0.789
     - 0.095 to 0.530, misses
     - 0.189 to 0.583
     - 0.076 to 0.636, misses
   * - ``int2_loop``, phase margin, differential and common mode (deg)
     - at least 55
     - 84.1, 83.4
     - 83.1, 84.3
     - 83.2, 84.0
     - 84.1, 84.2
   * - ``int2_loop``, c2 and d2
     - 0.15 and 0.045
     - 0.1499, 0.0449
     - 0.1495, 0.0448
     - 0.1499, 0.0449
     - 0.1495, 0.0448
   * - ``int1_leak``, leak_ratio
     - at least 10 (at ff_hot)
     - 0.490
     - 0.898
     - 0.626
     - 0.891
   * - ``clockgen_check``, non-overlap (ns)
     - at least 5
     - 7.41
     - 9.97
     - 13.96
     - 8.80
   * - ``clockgen_check``, delay of the delayed phases (ns)
     -
     - 5.01
     - 7.12
     - 9.64
     - 6.47
   * - ``clockgen_check``, swing (V) and slowest edge (ns)
     - full supply
     - 1.32, 1.85
     - 1.08, 2.85
     - 1.08, 3.58
     - 1.32, 2.34
   * - ``comparator_check``, time to resolve (ns)
     - 200 (budget)
     - 2.05
     - 1.92
     - 3.35
     - 1.47
   * - ``comparator_check``, decisions and reset
     - all right
     - right
     - right
     - right
     - right

Every block works at every crossing, and every transistor row that the
crossings bear on holds there. The leakage ratio misses its row at the
crossings as it does at ff_hot, for the reasons in *Leakage on the hold
nodes*.

One budget is missed. At the two fast, hot crossings the first integrator's
summing nodes dip below the architecture's 0.1 V at the 1.5 FS DAC step, to
0.095 V at 1.08 V and to 0.076 V with worst-case passives, against 0.140 V
at ff_hot. An off NMOS switch on the node then has its source 76 mV above
vss, so it is still off, but the margin that the budget keeps is gone. A
larger load on the OTA1 outputs or a higher vcmi would restore it; neither is
built yet, and the case is on the pending list.

The fast process at 1.08 V and the slow process in the heat with best-case
passives give the lowest OTA gain (69.2 and 69.4 dB), because the hot
devices have the lowest output resistance and the low supply leaves the least
headroom to the cascodes. The slow process in the heat with best-case
passives also gives the slowest clock edges and the longest decision, both
far inside their budgets.
