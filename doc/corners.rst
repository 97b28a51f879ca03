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
nothing there is judged, and CI does not run it. Every cell of the core is
simulated from its extracted layout, as in the main configuration. The
figures below come from ``make crossings`` on the sources with every cell
drawn (the clock generator with its delay units beside their stages).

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
     - 86.6, 88.0
     - 86.2, 88.2
     - 86.4, 88.2
     - 86.7, 88.2
   * - ``int1_loop``, summing nodes at the 1.5 FS DAC step (V)
     - 0.1 from the rails (budget)
     - 0.228 to 0.825
     - 0.067 to 0.559, misses
     - 0.160 to 0.611
     - 0.043 to 0.671, misses
   * - ``int2_loop``, phase margin, differential and common mode (deg)
     - at least 55
     - 84.9, 85.4
     - 84.4, 86.9
     - 84.5, 86.2
     - 84.9, 86.7
   * - ``int2_loop``, c2 and d2
     - 0.15 and 0.045
     - 0.1499, 0.0449
     - 0.1495, 0.0448
     - 0.1498, 0.0449
     - 0.1496, 0.0448
   * - ``int1_leak``, leak_ratio
     - at least 10 (at ff_hot)
     - 0.0071
     - 1366
     - 368
     - 1485
   * - ``clockgen_check``, non-overlap (ns)
     - at least 5
     - 11.75
     - 15.66
     - 22.89
     - 13.33
   * - ``clockgen_check``, delay of the delayed phases (ns)
     -
     - 8.47
     - 12.06
     - 17.03
     - 10.44
   * - ``clockgen_check``, swing (V) and slowest edge (ns)
     - full supply
     - 1.32, 2.59
     - 1.08, 3.97
     - 1.08, 5.17
     - 1.32, 3.20
   * - ``comparator_check``, time to resolve (ns)
     - 200 (budget)
     - 4.06
     - 3.93
     - 6.95
     - 2.88
   * - ``comparator_check``, decisions and reset
     - all right
     - right
     - right
     - right
     - right

Every block works at every crossing, and every transistor row that the
crossings bear on holds there. The leakage twin holds the ratio far above
its row in the heat. At ss_cold_high the leakage currents are fA, no
follower regulates, and the ratio has no meaning (the row is taken at
ff_hot alone).

One budget is missed. At the two fast, hot crossings the first integrator's
summing nodes dip below the architecture's 0.1 V at the 1.5 FS DAC step, to
0.067 V at 1.08 V and to 0.043 V with worst-case passives. On the drawn
first integrator before the rest of the core was drawn they reached 0.069
and 0.045 V, so the drawn second integrator, reference and clock generator
move them by 2 mV at most. An off NMOS switch on the node then has its
source 43 mV above vss, so it is still off, but the margin that the budget
keeps is gone. A larger load on the OTA1 outputs or a higher vcmi would
restore it. Neither is built yet, and the case is on the pending list.

The fast process at 1.08 V and the slow process in the heat with best-case
passives give the lowest OTA gain (69.2 and 69.4 dB), because the hot
devices have the lowest output resistance and the low supply leaves the least
headroom to the cascodes. The slow process in the heat with best-case
passives also gives the slowest clock edges, the longest non-overlap and the
longest decision, all far inside their budgets. The drawn clock generator's
wiring on its slow stages makes every delay about 1.5 times the schematic's
(see *Layout of the core cells*).
