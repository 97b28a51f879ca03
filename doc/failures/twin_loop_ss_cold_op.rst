Leakage twin loop bench without a DC point at ss_cold
=====================================================

What failed
-----------

``signoff sim signoff/ishotdeltasigma.toml twin_loop --corner ss_cold`` on
the extracted sc1 (sources of commit c6ca65c) ends with no figure. The
operating point fails in Newton, in dynamic and true gmin stepping and in
source stepping, ngspice falls back to a transient operating point, and
scripts/twin_loop.tcl refuses that state. The same run gives 88.66 deg at
tt, 80.97 at ss_hot and 62.17 at ff_hot.

The fallback state is no DC state either. It runs for 10 us, while the
sense gates of the loop cuts (1 GOhm and 16 uF) and the 0.5 pF twin nodes
on fA need seconds, so in it the sense gates are still near 0 V and every
follower sits at a rail.

Trials
------

Each trial is a scratch copy of the ss_cold deck of that run (extracted sc1
and bias, ss models, 1.08 V, gmin 1 fS, itl1 1000), with the change named.
"Fallback" means that the operating point came from the transient fallback.

.. list-table::
   :header-rows: 1

   * - Change
     - Operating point at -40 C
   * - gmin 1e-12, 1e-13 or 1e-14 (netlist without the loop cuts)
     - fallback
   * - pivtol 1e-20, pivrel 1e-6, abstol 1e-18, vntol 1e-4, or KLU
     - fallback
   * - schematic sc1, or the cuts left out
     - fallback
   * - sc1_bare in place of sc1 (schematic)
     - converges
   * - dc sweep of temp from 125 C to -40 C in 5 C steps, same models
     - converges down to 75 C, then 21 of the 34 points fall back
   * - the same sweep in 1 C steps from 80 C to 62 C
     - converges down to 66 C, falls back at 65 and 64 C, converges again
       at 63 and 62 C on the same branch
   * - 1 pS to vss on the four twin nodes only
     - converges
   * - 1 pS on the eight stack drain nodes only (twin_*_out_*, twin_*_copy_*)
     - converges
   * - 1 pS on the drain nodes of one follower type only, on the stacks' mid
       nodes, or on the OTA gates, mirrors, tails and references
     - fallback
   * - rshunt 1e12 on every node
     - converges
   * - the eight NMOS between the stacks and the twin nodes or plates
       (gate at vdd or phi2db) replaced by shorts
     - fallback

Along the swept branch the twin nodes move by less than 1 mV between 80 C
and 62 C, and the followers regulate (offsets +16, -4, +11 and -5 mV at
70 C). The branch is smooth, so Newton fails at isolated points for
numerical reasons, and a sweep carries on from a fallback state without
saying so. Neither the sweep nor a nodeset taken from it is a remedy, and
a shunt or rshunt changes the circuit, so none of them went into the
bench.

Currents at the twin nodes
--------------------------

Each device alone with its terminals on sources, ss models at 1.08 V, one
operating point at each temperature (scratch decks). The plate is at
0.75 VDD (0.81 V).

.. list-table::
   :header-rows: 1

   * - Device and bias
     - -40 C
     - 27 C
     - 125 C
   * - DAC NMOS copy, drain at the plate
     - 5.9 fA
     - 87 fA
     - 20 pA
   * - DAC PMOS copy, drain at the plate
     - 6.2 fA
     - 381 fA
     - 58 pA
   * - PMOS stack floor (2 x 0.15/4 um, gate at vdd) into the plate
     - 1.8 fA
     - 7.7 fA
     - 4.3 pA
   * - NMOS stack floor (2 x 0.15/0.13 um, gate at vss) to vlift
     - 5.3 fA
     - 11 fA
     - 0.56 pA
   * - always-on NMOS (0.15/0.13 um, gate and drain at vdd) into the plate
     - 93 fA
     - 5.8 pA
     - 333 pA
   * - gate current of the down OTA's input (NMOS 1/2 um, source at 0.3 V)
     - 0.92 pA
     - 1.3 pA
     - 2.2 pA
   * - gate current of the up OTA's input (PMOS 1/2 um, source at 0.5 V)
     - 73 fA
     - 130 fA
     - 246 fA

The OTAs alone, with both inputs at their plate's voltage and the tails
from vbn as in the bench (0.30 V at ss_cold), show the input range. The up
OTA of the positive plate, with PMOS inputs at 0.75 VDD, has 0.38 mV across
its tail and 0.18 nA of tail current at -40 C (23 mV and 21 nA at 125 C).
The down OTA of the negative plate, with NMOS inputs at 0.25 VDD, has 42 mV
and 9.8 nA (139 mV and 66 nA at 125 C). In the bench at tt the first of
these already has only 24 mV across its tail.

Cause
-----

At ss_cold each copy carries about 6 fA, and the stack floors, the always-on
NMOS and the junctions beside it carry 2 to 100 fA. All of these devices are
in saturation, so their currents hardly change with the voltage of the
twin node or the stack drain between them. Those nodes float on fA in both
directions: their incremental conductance is of the order of the 1 fS that
the PSP model puts from drain to source, the Jacobian at them is at the
level of round-off, and Newton does not settle. A conductance of 1 pS on
either set of nodes is enough for it to converge, which places the trouble
there. The failures start near 66 C, where the copies' currents fall to
about 1 pA.

Beyond the numerics, the followers cannot regulate at ss_cold. The input
gate of each follower's OTA sits on its twin node and takes 73 fA to
0.92 pA of tunnelling current there, 12 to 150 times the copy's current,
so the follower's output would carry mostly that gate current and not the
copy's. The down follower of the positive plate could not deliver even
that, because its always-on NMOS passes at most 93 fA into a node at
0.75 VDD. So we have found no bench-side remedy that keeps the circuit and
the corner as they are, and a true DC point there would show followers
that do not track their copies.

Proposed mend (not built)
-------------------------

None of the following is in the architecture, so each is only proposed:

- The OTA input on the twin side has a much smaller gate (0.15/0.5 um is
  27 times smaller than 1/2 um), which cuts its tunnelling current in
  proportion. At -40 C that is still 3 to 34 fA against 6 fA of copy.
- Each follower's input type follows its plate's voltage (NMOS inputs for
  the plate held at 0.75 VDD, PMOS for 0.25 VDD), so no input pair runs
  out of range at ss_cold.
- The always-on NMOS in the down follower's paths is dropped, as the
  architecture draws the stacks, so nothing limits the output current.

Together these still leave the twin nodes at -40 C set by currents of a
few fA, so the twin_pm row at ss_cold probably stays out of reach with
followers that carry only the leakage. The row is left failing at ss_cold.
