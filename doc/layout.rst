Layout of the first integrator
==============================

The first integrator (``ota1``, ``sc1`` and ``sc1_bare``) and the bias
generator (``bias``) are drawn by Tcl scripts for Magic in
``scripts/layout/``. Every device is an instance of the
kit's generators (``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim``), placed
from a table of rows at the top of the cell's script and wired with plain
rectangles. ``make layout`` runs Magic in batch and writes
``build/layout/CELL.gds`` (about 2 CPU seconds for all four), and
``signoff/int1.toml`` checks the cells with the kit's KLayout deck, Magic and
netgen, and extracts them.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``scripts/layout/common.tcl``
     - device and capacitor placement, tracks, spines and port labels
   * - ``scripts/layout/ota1.tcl``
     - the OTA's rows
   * - ``scripts/layout/sc1.tcl``
     - the switch rows and the capacitor array of ``sc1``
   * - ``scripts/layout/sc1_bare.tcl``
     - ``sc1.tcl`` with every unit marked ``dummy`` left out
   * - ``scripts/layout/bias.tcl``
     - the rows of ``bias``
   * - ``scripts/layout/png.py``
     - the pictures in ``doc/layout/``

Floorplan and wiring
--------------------

Devices sit in rows, bottoms aligned, with 1.5 um between neighbours. Each row
has a channel of horizontal metal3 tracks below it for its gates and another
above it for drains, sources, guard rings and capacitor plates, one track per
net. Every terminal reaches its track through a straight metal2 stub, and
metal4 spines to the right of the rows join the tracks of a net that appears
in more than one channel. Ports are labelled on their spines in the order of
the ``.subckt`` line (``vbn`` in ``ota1``, and ``phi2d`` and ``phi2db`` in
``sc1``, only have a label on a short piece of metal4, because no device uses
them).

Every MOS device has its own guard ring. An NMOS ring is a ptap and goes to
vss, and a PMOS sits in its own n-well whose ntap ring goes to vdd, so wells
and substrate are tied inside every cell. A unit whose entry ends in
``well NET`` has its ring and n-well on ``NET`` instead (only the level
device of ``bias`` uses this). The gate contacts are at the
bottom of each device, with the fingers joined by the generator's gate bar.

The generators are called with two settings off their defaults, because the
kit's maximal deck (run by signoff) refuses the defaults:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``set_y_to_guard``
     - 0.52 um
     - the pSD around a PMOS gate (pSD.i) and the ptap ring's pSD near an
       NMOS gate (pSD.j) need 0.3 um
   * - ``gate_to_polycont``
     - 0.40 um
     - on 0.15 um wide devices the gate contact's metal1 and via1 are
       otherwise too close to the diffusion contacts (M1.b, M2.b, V1.b)

Single-finger devices also get a little extra metal1 on the gate contact,
and on the diffusion contacts below 0.6 um width, to meet the metal1 minimum
area.

ota1
----

The rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1, 2
     - folding sinks, each split into two halves of two 8 um fingers and
       crossed (sinkp, sinkn / sinkn, sinkp)
   * - 3
     - sense mirror with the mirror dummy beside its output, sink and fold
       cascodes, each output's PMOS dummy beside its NMOS cascode
   * - 4
     - PMOS cascodes with each output's NMOS dummy beside them
   * - 5
     - top sources, four 6 um fingers each
   * - 6
     - tail, in two halves of four 6 um fingers
   * - 7, 8
     - input pair and tail sense device, twelve quarter devices of one 20 um
       finger each

.. image:: layout/ota1.png
   :width: 600

The input pair is common-centroid. The two rows read ``inp inn sense sense
inn inp`` and ``inn inp sense sense inp inn``, so both input devices have
their centroid at the centre of the array, and the sense device, which copies
an input device's junctions, sits in the middle columns between them.

sc1 and sc1_bare
----------------

Cs1, Ci1, the output loads, Cc and Cr form one array of cmim units. The unit
is 18.2 um square (0.5 pF), and each Cr is a 12.86 um unit centred in a full
slot. The 8 x 8 inner units are surrounded by a ring of 36 dummy units with
both plates on vss. The map of the inner units, top row first, with upper
case for the positive half and lower case for the negative one:

.. code-block:: text

   I i I i I i I i
   i I i I i I i I
   U d I s S i D u
   c D i . s I u R
   r U i S . I d C
   U d I s S i D u
   i I i I i I i I
   I i I i I i I i

.. list-table::
   :header-rows: 1

   * - Letter
     - Capacitor
     - Plates (top, bottom)
     - Units per half
   * - I, i
     - Ci1
     - sump, outp / sumn, outn
     - 20
   * - S, s
     - Cs1
     - topp, platep / topn, platen
     - 3
   * - U, u
     - output load to vdd
     - outp, vdd / outn, vdd
     - 3
   * - D, d
     - output load to vss
     - outp, vss / outn, vss
     - 3
   * - C, c
     - Cc
     - cmc, outp / cmc, outn
     - 1
   * - R, r
     - Cr (12.86 um)
     - refresh_cmc_p, refresh_out_p / refresh_cmc_n, refresh_out_n
     - 1
   * - .
     - dummy
     - vss, vss
     - 2 in all

The upper four rows are the lower four turned through 180 degrees with the
halves swapped, so each capacitor of the positive half is the mirror image of
its negative partner through the centre of the array. Cs1 sits at the centre.
With three Cs1 units per half its centroid cannot fall exactly on the centre,
so a gradient still moves a1 slightly, by the same amount and in opposite
directions on the two halves.

Each unit's top plate leaves through a TopMetal1 tab onto a metal5 island
above its bottom plate, and both plates drop through stacked vias to metal2
stubs into the channel above the row.

The four switch rows above the array hold, from the bottom, the sampling-plate
switches, the top-plate and summing-node switches, the reset switches, and
the CMFB refresh switches, the positive half on the left. Every leakage dummy
sits directly beside the switch it belongs to. Both diffusions of a dummy go to the
node it sits on, so it carries junction current only. ``sc1_bare`` draws the same
rows without the dummies, so its switches move closer together but keep
their order.

.. image:: layout/sc1.png
   :width: 500

``doc/layout/sc1_bare.png`` shows ``sc1_bare``.

The dummy capacitors are shorted devices, which signoff's LVS drops, so
``sc1`` matches with 123 devices (62 capacitors and 61 MOS) and ``sc1_bare``
with 99.

bias
----

The bias cell holds the 13 MOS devices of the bias generator and the 30 um
vbn decoupling unit in four rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1
     - input diode and vbp sink as half devices of two 2 um fingers
       (ibias, psink), then the vbpc sink
   * - 2
     - the other halves, crossed (psink, ibias), the vbp cascode, the vbpc
       diode and vbnc source side by side, and the vbnc level device
   * - 3
     - vbp diode (four 6 um fingers), vbn source (two 6 um fingers) and the
       vbn PMOS cascode
   * - 4
     - decoupling cmim, vbn diode and its vbnc cascode

.. image:: layout/bias.png
   :width: 400

The input diode and the vbp sink form a 1:1 mirror, so they are crossed like
the ota1 sinks, and the vbpc sink uses the same 2 um finger. The vbp diode
and the vbn source, which is half of it, sit side by side with the 6 um
finger of the vbp family, and the vbn diode has the 8 um finger of the vbn
family. The two 0.5 um vbpc devices are neighbours as well.

The level device (``Xnclevel``) has its source and body on vbnc, so its
entry ends in ``well vbnc`` and it gets an n-well of its own. It is placed
2.5 um from the vdd well beside it, because NW.b1 needs 1.8 um between wells
on different nets. ``bias.tcl`` also widens the capacitor slot to 31.2 um
for the 30 um unit.

The cell is 62.9 x 88.7 um (5,576 um²). Magic extracts 24 MOS fingers and
the cmim, which LVS matches to the schematic once parallel fingers are
merged, and 217 fF of wiring capacitance. The schematic's wire-load
capacitors were removed once the cell was drawn, because the extracted
netlist now carries them.

With ``bias`` extracted as well, ``signoff sim signoff/ishotdeltasigma.toml
ota1_ac --corner tt`` and ``signoff sim signoff/ishotdeltasigma.toml
int1_loop --corner tt`` give the figures below (``bias``, ``ota1`` and
``sc1`` extracted, the other cells from their schematics). The drawn bias
cell moves none of them by more than 0.01.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted, ``bias`` from its schematic
     - Extracted, ``bias`` drawn
   * - ota1_gain, dB
     - 77.13
     - 77.13
     - 77.13
   * - int1_pm, deg
     - 86.60
     - 86.57
     - 86.57
   * - int1_cm_pm, deg
     - 88.12
     - 87.88
     - 87.89

The ``ota1_ac`` run takes 12 CPU seconds and ``int1_loop`` about 3 CPU
minutes.

Results
-------

From ``signoff run signoff/int1.toml`` (extracted layout):

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - ``ota1``
     - 83.3 x 188.2
     - 15,681
     - 834
     - clean
     - 24 devices, 11 ports
   * - ``sc1``
     - 245.2 x 393.0
     - 96,354
     - 2,690
     - clean
     - 123 devices, 28 ports
   * - ``sc1_bare``
     - 245.2 x 387.0
     - 94,883
     - 2,560
     - clean
     - 99 devices, 28 ports
   * - ``bias``
     - 62.9 x 88.7
     - 5,576
     - 217
     - clean
     - 13 devices, 7 ports

The wiring capacitance is signoff's ``wiring_fF`` figure, the sum over all
nets, which includes the bottom plates of the capacitor array. The same run
gives ota1_gain on the extracted ``ota1`` from 69.4 dB (ss_hot) to 79.1 dB,
with the bench's ``bias`` cell extracted too.

What extraction changed
-----------------------

In ``signoff/ishotdeltasigma.toml`` the drawn cells carry their ``layout``
key, so every bench that includes them simulates the extracted netlists. The
table below was measured before ``bias`` was drawn, with ``bias`` from its
schematic (the ``bias`` section gives the tt figures with it extracted). The
figures below come from ``signoff sim signoff/ishotdeltasigma.toml BENCH
--corner CORNER`` (extracted) and the same command with ``--schematic``
(schematic, which has no wire loads in the drawn cells). In each cell the
schematic figure comes first.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ota1_gain, dB (``ota1_ac``)
     - 77.13 / 77.13
     - 79.08 / 79.08
     - 69.40 / 69.40
     - 71.91 / 71.92
   * - int1_pm, deg (``int1_loop``)
     - 86.60 / 86.57
     - 87.45 / 87.19
     - 87.11 / 86.94
     - 86.35 / 86.37
   * - int1_cm_pm, deg (``int1_loop``)
     - 88.12 / 87.88
     - 86.04 / 84.96
     - 88.36 / 88.04
     - 88.09 / 87.92
   * - summing nodes, V (``int1_loop``)
     - 0.186-0.742 / 0.231-0.693
     - 0.177-0.676 / 0.217-0.635
     - 0.127-0.617 / 0.167-0.579
     - 0.085-0.736 / 0.140-0.680
   * - leak_ratio (``int1_leak``)
     - 0.649 / 0.692
     - 0.516 / 0.504
     - 0.620 / 0.626
     - 0.884 / 0.891

Extraction leaves the OTA's DC gain unchanged. In the integrator loop it
lowers the differential unity-gain frequency from 1.79 to 1.39 MHz in phase
1 and from 1.22 to 0.96 MHz in phase 2 at tt, and the phase margins move by
less than 1.1 degrees. In the extracted ``sc1`` the outputs carry 180 to
190 fF to vss and the summing nodes about 115 fF, and the halves couple to
each other by 50 to 100 fF (outp to outn, outp to sumn, sump to sumn). These
nets have tracks side by side in most channels of the array, so a later pass
should separate them. The extra summing-node capacitance divides the DAC
step, so the summing nodes swing less on the layout. At ff_hot the schematic
goes 15 mV below the architecture's 0.1 V budget, and the layout stays
40 mV above it.

The leakage ratio stays far below the row's 10 on both. At ff_hot, over the
five mismatch samples, it lies between 0.034 and 1.30 on the schematic and
between 0.124 and 2.56 extracted, where each finger of the layout draws its
own mismatch.

Magic's netlist keeps every finger as a device of its own, and every device
costs the same time in a transient. The first drawing of ``ota1`` used 2 um
fingers throughout and gave 166 MOS devices, which doubled the cost of
``int1_loop``. The OTA is now drawn with a few wide fingers (52 devices in
the extracted netlist against 24 in the schematic), and the schematic's
finger counts follow the drawing. The devices that mirror each other across
cells keep one finger width per family: 6 um for every device on vbp (the
bias diode, the top sources and tails of both OTAs, the vbn source) and 8 um
for every device on vbn or cmc (the bias diode and the sinks of both OTAs).
With a 24 um top-source finger against a 12 um vbn source, the output
common mode at cmc = vbn had moved by 12 mV of cmc at ss_cold, enough to pull
both OTA outputs towards vss during reset.

Checks and faults
-----------------

``tests/faults/int1_dummy_drain_open.patch`` moves the drain of the NMOS
output dummy of ``ota1`` onto a net of its own. The ``[[fault]]`` entry in
``signoff/int1.toml`` expects LVS of ``ota1`` to fail, which it does with the
dummy's drain missing from ``outp``.
