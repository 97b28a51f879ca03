Layout of the core cells
========================

Every cell of the core is drawn by a Tcl script for Magic in
``scripts/layout/``: the first integrator (``ota1``, ``sc1`` and
``sc1_bare``), the bias generator (``bias``), the second integrator
(``ota2`` and ``sc2``), the comparator, the clock generator (``clockgen``),
the DAC drive (``dacdrive``) and the reference divider (``reference``).
Every device is an instance of the kit's generators (``sg13_lv_nmos``,
``sg13_lv_pmos``, ``rhigh`` and ``cap_cmim``), placed from tables at the top
of the cell's script and wired with plain rectangles. ``make layout`` runs
Magic in batch and writes ``build/layout/CELL.gds`` (a few CPU seconds for
all of them). ``signoff/int1.toml`` checks the first integrator and
``bias``, and ``signoff/int2.toml`` the rest, with the kit's KLayout deck,
Magic and netgen, and extracts them.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``scripts/layout/common.tcl``
     - device and capacitor generation and placement, rectangles and vias
   * - ``scripts/layout/tracks.tcl``
     - rows at explicit places, mirrored half tables, the tracks and
       spines that each cell's script names, the check that each half's
       nets stay on its side, port labels
   * - ``scripts/layout/ota1.tcl``, ``ota2.tcl``
     - the OTAs' rows, tracks and spines
   * - ``scripts/layout/sc2.tcl``
     - the mirrored halves of ``sc2``, its capacitor arrays and switch rows
   * - ``scripts/layout/reference.tcl``
     - the divider row and the decoupling rows of ``reference``
   * - ``scripts/layout/comparator.tcl``, ``clockgen.tcl``,
       ``dacdrive.tcl``, ``bias.tcl``
     - the other cells, each with its own rows, tracks and spines
   * - ``scripts/layout/sc1.tcl``
     - the two mirrored halves of ``sc1`` and their leakage twins, with
       their tables of devices, tracks and spines
   * - ``scripts/layout/sc1_bare.tcl``
     - ``sc1.tcl`` without the leakage dummies and the leakage twin
   * - ``scripts/layout/rhigh_layers.py``
     - the nSD and EXTBlock layers that Magic leaves off rhigh
   * - ``scripts/layout/png.py``
     - the pictures in ``doc/layout/``

Floorplan and wiring
--------------------

Every cell places and wires its own nets with the procedures of
``tracks.tcl``, in the form that ``dacdrive.tcl`` set (``sc1`` adds its own
procedures for its twin rows, as its section describes). No procedure wires
a whole netlist by itself. A cell's script gives each row's devices at
explicit places, measured from the centre line x = 0, and names the tracks of
each row's gate channel (below it) and column channel (above it) from the
bottom, 1 um apart. Each terminal reaches its track through a straight
metal2 stub. Two nets of the two halves can share one track end to end. The
script also gives the x of every metal4 spine, which joins a net's tracks in
different channels. A differential cell's half is one table of
``{distance type w l outer gate inner}`` units in generic nets, which
``mirror_units`` places on both sides with each half's own names, so the
halves are mirror images. ``draw_tracks`` refuses two nets that meet on a
track and spines that come too close, and ``check_halves`` refuses any
terminal, track or spine of a half's net on the other side. Ports are
labelled in the order of the ``.subckt`` line. A port that no device uses
(``vbn`` in both OTAs, and ``vlift``, ``phi2d`` and ``phi2db`` in
``sc1_bare``) gets a short piece of metal of its own.

Every MOS device has its own guard ring. An NMOS ring is a ptap and goes to
vss, and a PMOS sits in its own n-well whose ntap ring goes to vdd, so wells
and substrate are tied inside every cell. The level device of ``bias`` has
its ring and n-well on vbnc instead. The gate contacts are at the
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
area. ``device`` and ``place_device`` take further generator settings of
their own, which only the output stacks of the leakage twin in ``sc1`` use
(see Leakage twin below).

ota1
----

``ota1.tcl`` places the OTA in eight rows and wires it on tracks and spines
of its own. The positive output's half (outp, foldp, topp) lies left of the
centre line and the negative half is its mirror image. The rows, from the
bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - ``sink_a``, ``sink_b``
     - folding sinks, each split into two halves of two 8 um fingers and
       crossed (sinkp, sinkn / sinkn, sinkp), drain in the middle column
   * - ``cascode``
     - the sense mirror's output on the centre line with two of its four
       inputs on each side, then the sink cascode, the fold cascode and the
       PMOS output dummy beside the fold cascode's drain
   * - ``top_cascode``
     - the mirror dummy on the centre line, right above the mirror output,
       then the PMOS cascode with the NMOS output dummy beside its drain
   * - ``source``
     - top sources, four 6 um fingers each
   * - ``tail``
     - tail, in two halves of four 6 um fingers
   * - ``pair_bottom``, ``pair_top``
     - input pair and tail sense device, twelve quarter devices of one 20 um
       finger each

.. image:: layout/ota1.png
   :width: 400

The input pair is common-centroid. The two rows read ``inp inn sense sense
inn inp`` and ``inn inp sense sense inp inn``, so both input devices have
their centroid at the centre of the array, and the sense device, which copies
an input device's junctions, sits in the middle columns between them. The
multi-finger devices (sinks, top sources, tail) are placed by two short
procedures of ``ota1.tcl`` (``place_fingers`` and ``place_finger_row``),
because the row procedures of ``tracks.tcl`` draw single fingers. One
generator instance for each half keeps the extracted netlist at 52 devices.

outp, outn, topp and topn never leave their half (``check_halves``), and
neither do the fold nodes outside the two pair rows. Inside those rows they
cannot. A common centroid puts quarter devices of each input on both sides
of the centre line, and the drain of every quarter device is its fold node,
so inp, inn, foldp and foldn cross the centre line in the channels of the
pair rows only. Their tracks swap order between the two rows, so each net of
a pair has the same neighbours. The crossed sinks take sinkp and sinkn across
as well.

.. list-table::
   :header-rows: 1

   * - Distance from the centre line, um
     - Spines
   * - 0, 1
     - tail, leak (one on each side)
   * - 6
     - inp (left), inn (right)
   * - 13, 18, 19.5, 24
     - sink, fold, top and output of each half
   * - 29
     - cmc (sink rows), vbp (source and tail rows)
   * - 30.5, 31.5
     - vss, vdd

The first drawing of ``ota1`` came from the channel router, which ran every
net across the whole width. The couplings below are sums of the capacitors
in ``build/extracted/ota1.spice`` (``signoff extract signoff/int1.toml
ota1``) for both drawings.

.. list-table::
   :header-rows: 1

   * - Nets
     - Channel router, fF
     - Own tracks, fF
   * - outp, outn
     - 3.17
     - 0
   * - foldp, foldn
     - 10.06
     - 3.92
   * - inp, inn
     - 10.82
     - 2.88
   * - topp, topn
     - 1.75
     - 0
   * - outp, outn, total
     - 31.0, 32.0
     - 15.0, 15.0
   * - foldp, foldn, total
     - 83.1, 73.6
     - 51.0, 52.3
   * - topp, topn, total
     - 32.0, 24.0
     - 10.0, 10.0
   * - whole cell (``wiring_fF``)
     - 834
     - 676

The cell shrank from 83.3 x 188.2 um to 63.4 x 177.9 um. What is left
between foldp and foldn lies in the pair rows. The two halves differ by
1.3 fF on the fold nodes, mostly to the rails, and sinkp couples 1.3 fF to
leak where sinkn has 0.06 fF, because sinkp's crossing track in ``sink_b``
lies under the leak track of the next row.

The benches that hold ``ota1`` were run at tt with ``signoff sim
signoff/ishotdeltasigma.toml BENCH --corner tt`` on both drawings. In the
second run ``ota2`` was extracted as well. With ``clockgen`` extracted too,
``int1_loop`` gives the same figures to 0.001 deg. ``twin_loop`` holds
``bias`` and ``sc1`` only and gives 88.66 deg on both.

.. list-table::
   :header-rows: 1

   * - Figure at tt (bench)
     - Channel router
     - Own tracks
   * - ota1_gain, dB (``ota1_ac``)
     - 77.13
     - 77.13
   * - unity gain, MHz (``ota1_ac``)
     - 2.575
     - 2.590
   * - int1_pm, deg (``int1_loop``)
     - 86.04
     - 86.36
   * - int1_cm_pm, deg (``int1_loop``)
     - 88.00
     - 88.10
   * - differential unity gain in phase 1, MHz (``int1_loop``)
     - 1.605
     - 1.619
   * - summing nodes, V (``int1_loop``)
     - 0.202 to 0.726
     - 0.201 to 0.727

ota2
----

``ota2.tcl`` draws the second integrator's OTA on tracks and spines of its
own, with the positive output's half (outp, foldp, sinkp, topp) on the left.
All its devices are single fingers. The rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - ``sink``
     - folding sinks, one 8 um finger each
   * - ``cascode``
     - sink cascode, fold cascode (one 4 um finger), and the PMOS output
       dummy beside the fold cascode's drain
   * - ``mirror``
     - the sense mirror's input on the centre line and its four outputs,
       two on each side, each with its PMOS dummy beside it
   * - ``top_cascode``
     - PMOS cascode with the NMOS output dummy beside its drain
   * - ``source``
     - tail in two 6 um halves, top sources
   * - ``pair_bottom``, ``pair_top``
     - input pair and tail sense device in quarter devices of 2.5/1 um, in
       the same two-row cross as ``ota1``

.. image:: layout/ota2.png
   :width: 300

The schematic's multi-finger devices are drawn as parallel single fingers of
the same total width (each input and the sense device as four 2.5 um
quarters, the tail as two 6 um halves, the 2 x 2 um fold cascode as one 4 um
finger). LVS merges parallel devices, so the schematic is unchanged. outp,
outn, sinkp, sinkn, topp and topn stay in their halves. inp, inn, foldp and
foldn cross the centre line in the pair rows, because the common centroid
puts quarter devices of each input, with their fold drains, on both sides. In the first drawing the
pair rows had their tracks in the same order, and the halves differed by
2.7 fF on the inputs (14.6 and 12.0 fF) and by 2.6 fF in fold-to-tail
coupling. With the order swapped in the upper row they agree within 0.6 fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Positive half, fF
     - Negative half, fF
   * - output
     - 9.58
     - 9.58
   * - fold
     - 21.87
     - 22.46
   * - input
     - 13.30
     - 13.18
   * - top
     - 6.66
     - 6.66
   * - sink
     - 4.62
     - 4.62

outp and outn do not couple, foldp and foldn couple by 2.67 fF and inp and
inn by 3.10 fF. The cell is 48.4 x 100.5 um with 265 fF of wiring, and Magic
extracts 37 devices for the schematic's 27. ``int2_loop`` at tt (``signoff
sim signoff/ishotdeltasigma.toml int2_loop --corner tt``) gives:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ``ota2`` schematic
     - ``ota2`` extracted
     - ``ota2``, ``comparator`` and ``clockgen`` extracted
   * - int2_pm, deg
     - 83.73
     - 81.67
     - 81.66
   * - int2_cm_pm, deg
     - 83.67
     - 83.82
     - 83.81
   * - differential unity gain in phase 1, MHz
     - 5.32
     - 5.06
     - 5.07
   * - c2, d2
     - 0.1499, 0.0449
     - 0.1499, 0.0449
     - 0.1499, 0.0449

The fold nodes carry about 22 fF of wiring against the 3 fF that the
schematic estimated, which lowers the non-dominant pole and takes 2 deg off
the margin in phase 1.

comparator
----------

The StrongARM core is mirrored about the centre line, with the inp side
(drainp, outp) on the left. The enable latch, the strobe gate and the SR
latch sit in rows above it. The rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - ``caps``
     - the 10 fF units of tail (on the centre line), drains and outputs,
       and of bitb (left) and bit (right)
   * - ``core_n``
     - tail in two 1 um halves, input devices, NMOS of the regenerative
       pair
   * - ``core_p``
     - PMOS of the regenerative pair, output and drain precharge
   * - ``latch_n``, ``latch_p``
     - decision detectors at the outer ends (setbit left, clrbit right),
       the bitb NOR on the left and the bit NOR on the right
   * - ``enable_n``, ``enable_p``
     - enable latch and strobe gate
   * - ``enable_caps``
     - the 10 fF units of enableb and enable

.. image:: layout/comparator.png
   :width: 300

The schematic's 2 um tail is drawn as two parallel 1 um halves so that the
core is an exact mirror image. Each cross-coupled device takes the other
half's output on its gate, so outp and outn cross the centre line in the
gate channels of both core rows. There they run between a vss and a vdd
shield track, in swapped order in the two rows, and strobe, which has a
spine on each side, never lies beside them. drainp and drainn stay in their
halves. The first drawing had strobe's tracks running to one spine on the
right and the output tracks beside strobe and the inputs. It decided the
-1 mV cycles of ``comparator_check`` wrong
(doc/failures/comparator_layout_offset.rst). The loads now agree:

.. list-table::
   :header-rows: 1

   * - Net (from ``build/extracted/comparator.spice``)
     - First drawing, fF
     - Shielded, fF
   * - outp, outn, total
     - 18.19, 18.36
     - 20.43, 20.45
   * - drainp, drainn, total
     - 8.93, 8.99
     - 9.42, 9.42
   * - outp, outn to strobe
     - 1.11, 1.15
     - 0.59, 0.58
   * - drainp, drainn to strobe
     - 0.21, 0.35
     - 0.35, 0.35
   * - outp to inp and inn, outn to inn and inp
     - 0.05, 0.08 and 0.24, 0.28
     - 0.04, 0.08 and 0.04, 0.09

outp and outn couple to each other by 2.1 fF through the crossing. Each
also couples by about 1.3 fF to the SR latch output of its own side (outp to
bitb, outn to bit). The cell is 46.4 x 115.3 um with 249 fF of wiring.
``comparator_check`` at tt, with ``clockgen`` and ``dacdrive`` from the same
configuration:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - resolve_ns
     - 2.23
     - 4.09
   * - decisions_ok, reset_ok
     - 1, 1
     - 1, 1

The decision time is taken from phi1 crossing mid-rail, and phi1's edge is
slower on the extracted clock generator (below).

clockgen
--------

Phase set 1 lies left of the centre line and set 2 is its mirror image. The
clock input inverter, the clock buffer and the reset inverter stand on the
centre line, one in each pair of rows. The rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices of each set
   * - ``nor_n``, ``nor_p``
     - cross-coupled NOR, first two non-overlap stages, and the 10 fF units
       of those stages at the outer end of ``nor_n``
   * - ``phase_n``, ``phase_p``
     - last non-overlap stage, split inverter, phi and phib drivers, and the
       last stage's 10 fF unit
   * - ``delay_n``, ``delay_p``
     - bottom-plate delay, split inverter, phid and phidb drivers, and the
       two 10 fF units of the delay stages

.. image:: layout/clockgen.png
   :width: 350

Every net of a set stays in its half except phi1d and phi2d, which each NOR
takes from the other set and which therefore cross in the gate channels of
the NOR rows. The two sets' nets agree within 0.4 fF. Each 10 fF unit sits
at the outer end of the NMOS row of the stage that it loads. The slow nodes
still carry 12 to 18 fF of wiring (gap1a 11.7, gap1b 13.7, phase1_b 17.6,
delay1 13.0, phase1d_b 12.3 fF, from ``signoff extract``), mostly the
tracks that take each node from its driver's column channel to the next
stage's gate channel, against the 1 fF that the schematic estimated. With
the units in a row of their own below the stages, the spines to that row
gave 12.5 to 23.8 fF. The cell is 74.4 x 106.5 um with 296 fF of wiring.
``clockgen_check`` at tt (``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Units in their own row
     - Units beside their stages
   * - nonoverlap_ns
     - 8.47
     - 13.99
     - 13.39
   * - phid_delay_ns
     - 5.85
     - 12.57
     - 9.97
   * - edge_ns
     - 2.26
     - 3.54
     - 3.17
   * - swing_v
     - 1.2
     - 1.2
     - 1.2

At ff_hot the non-overlap is 12.7 ns and at ss_cold 16.9 ns (``signoff sim``
at each corner).
Every stage is slower by about the ratio of its total load, so the
non-overlap grows by half and the bottom-plate delay by 70 %. The non-overlap
only grows, and at 150 kHz 17 ns is 0.5 % of a phase.

sc1 and sc1_bare
----------------

The two halves of ``sc1`` are mirror images about a vertical centre line,
with the positive half on the left. Each half has its own capacitor array at
the bottom, a bundle of metal4 spines between the array and the centre line,
and its switches in rows above the array. The equalisers and the cmc reset
switch sit on the centre line, one in each switch row, and they are the only
devices that reach both halves, together with the two bias devices of the
leakage twin above them. The leakage twin of each half sits above the outer
end of its first switch row, beside the other rows. The plate, top plate,
summing node, output, refresh and twin nodes of a half stay on its side of
the centre line, and no net of one half runs beside a net of the other. The
cell is 380.4 x 336.5 um, with its origin on the centre line at the bottom of
the arrays.

.. image:: layout/sc1.png
   :width: 500

``doc/layout/sc1_bare.png`` shows ``sc1_bare``. Both pictures are drawn by
``python3 scripts/layout/png.py build/layout/CELL.gds doc/layout/CELL.png``
after ``make layout``.

Capacitor arrays
~~~~~~~~~~~~~~~~

Each half holds its Ci1, Cs1, output loads, Cc and Cr as 5 x 7 cmim units
inside a ring of dummy units with both plates on vss. The unit is 18.2 um
square (0.5 pF) on a 21 um pitch, and Cr is a 12.86 um unit centred in a full
slot. The map of the positive half, top row first, has the centre line on
its right, and the negative half is its mirror image:

.. code-block:: text

   . . . . . . .
   . U I I I R .
   . D I I I . .
   . U I I I C .
   . I S S S I .
   . D I I I . .
   . U I I I . .
   . D I I I . .
   . . . . . . .

.. list-table::
   :header-rows: 1

   * - Letter
     - Capacitor
     - Plates (top, bottom)
     - Units per half
   * - I
     - Ci1
     - sum, out
     - 20
   * - S
     - Cs1
     - top, plate
     - 3
   * - U
     - output load to vdd
     - out, vdd
     - 3
   * - D
     - output load to vss
     - out, vss
     - 3
   * - C
     - Cc
     - cmc, out
     - 1
   * - R
     - Cr (12.86 um)
     - refresh_cmc, refresh_out
     - 1
   * - .
     - dummy
     - vss, vss
     - 32 (28 in the ring)

The generic nets stand for the half's own (``sump`` and ``sumn`` for sum, and
so on). Cs1 is the row of three in the middle of the fifth row, and the
twenty Ci1 units lie in pairs placed symmetrically about its middle unit.
Cs1 and Ci1 therefore share their centroid exactly, and a linear gradient
leaves a1 where it is. The loads fill the outer column. Cc and Cr sit in the
inner column, where the cmc track to the centre line and the refresh tracks
are short.

Each unit's top plate leaves through a TopMetal1 tab onto a metal5 island
above the unit, on the side towards the centre line, and the bottom plate is
taken 3 um to the other side. Both drop through stacked vias to metal2 stubs
into the channel above the row.

Switch rows
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - On the centre line
     - Each half, from the centre line outwards
   * - s1
     - ``xreset_cmc``
     - the six refresh switches of Cr, the two output common-mode ties, and
       at the outer end the sampling-plate and DAC switches with the twin's
       switches and junction copies among them (slots 27 to 40)
   * - s2
     - ``xreset_sum_n``
     - its dummy, then the summing-node common-mode tie, the top-plate
       switches and the summing switches
   * - s3
     - ``xreset_sum_p``
     - its dummy
   * - s4
     - ``xreset_out_n``
     -
   * - s5
     - ``xreset_out_p``
     -
   * - s6
     - ``xtwin_bias_sink``
     -
   * - s7
     - ``xtwin_bias_diode``
     -

A device of a half has a slot in its row's table, 1.5 + 4.5 x slot um from
the centre line. Slot 1 lies beside the centre device and holds the
equalisers' dummies, and the other devices start at slot 5, outside the
spines. Every leakage dummy sits directly beside the switch it belongs to, in
the order of the first drawing. A new device goes into a free slot of its
row without moving the others. The twin bias pair has 10 um long devices,
which are wider than the centre jog, so their diffusions rise straight from
their own columns.

Wiring
~~~~~~

``sc1.tcl`` wires its nets from three tables of its own. Every terminal
drops on a metal2 stub to a metal3 track in the channel below its row
(gates) or above it (diffusions, rings and plates). The track table lists
each channel's nets from the bottom, 1 um apart. The spine table gives each
net's metal4 spine by its distance from the centre line, and the crossing
table names the shared nets whose tracks meet across the centre line. A track
of a half runs from its terminals to its spine, and vss tracks run the whole
length of their switch row.

.. list-table::
   :header-rows: 1

   * - Distance from the centre line, um
     - Spines
   * - 0
     - cmc, from the Cc channel up to row s1
   * - 3
     - twin_bias, from row s6 to the top channel
   * - 6
     - vbn, from row s1 up to the gate of the twin bias sink in row s6
   * - 8 to 12
     - rstb, rst, phi2b, phi2, phi1
   * - 13 to 17
     - vdd, plate, top, refresh_cmc, refresh_out
   * - 18 to 20
     - vss, sum, out

The summing node's spine has vss on one side and the output on the other,
and in the switch rows the gate channel above each summing-node track begins
with a vss track. The plate-switch clocks (phi1d, phi1db), the copy-switch
clocks (phi2d, phi2db) and the DAC controls stay in the gate channel of row
s1, under the refresh switches. Each summing node couples to every clock and
DAC control by less than 0.4 fF, the most to rst and rstb, which gate its
equalisers.

The diffusions of the centre devices are taken 1.8 um out to their own sides
on metal2 before they rise, so the tracks of the two halves end 3.6 um apart.
The cell is an exact mirror image apart from ``xreset_cmc``, whose two
diffusions (cmc and vbn, both shared) rise to different tracks.

``sc1_bare`` is drawn by the same script without the table entries marked
``dummy`` or ``twin``, and without the twin rows, rows s6 and s7 and the top
channel. Row heights and the vss shields come from the whole table.
Every switch, track and spine therefore stays where it is in ``sc1``, and
the halves stay mirrored. ``sc1_bare`` is 365.9 x 317.6 um, because row s1
reaches out to the twin's last slot. The dummy capacitor units stay. They
are shorted devices, which signoff's LVS drops, like the junction copies
and the other dummies whose drain is their source. LVS matches ``sc1`` with
all 183 devices of its schematic (68 capacitors and 115 MOS) and
``sc1_bare`` with its 99 (62 capacitors and 37 MOS), each with 29 ports.

Leakage twin
~~~~~~~~~~~~

The leakage twin of each half has 30 MOS devices and three 0.5 pF units. The
devices with a clock on the gate or a diffusion on the plate or the input
sit in row s1, between and beside the plate and DAC switches, so their clocks
stay in that row's gate channel. The rest sits in three rows of its own, t1
to t3, above the outer end of row s1, from 83.1 to 165.2 um from the centre
line and from y = 262.8 to 319.9 um. The central rows s2 to s5 end 66 um from
the centre line, so the two blocks are 17 um apart. The shared bias pair
(``xtwin_bias_sink`` and ``xtwin_bias_diode``) sits on the centre line in
rows s6 and s7, and twin_bias and vlift cross the cell in a channel of their
own at the top, 3 um apart.

.. list-table::
   :header-rows: 1

   * - Row
     - Each half, from the centre line outwards
   * - s1, slots 27 and 28
     - ``xtwin_up_copy_plate``, ``xtwin_down_copy_on`` (plate side)
   * - s1, slots 29 to 36
     - ``xdac_down_dummy`` beside ``xdac_down``, ``xdac_up_dummy`` beside
       ``xdac_up``, ``xin_p_dummy`` beside ``xin_p``, ``xin_n`` beside
       ``xin_n_dummy``
   * - s1, slots 37 to 40
     - ``xtwin_hold_p``, ``xtwin_hold_n``, ``xtwin_up_out_rst``,
       ``xtwin_up_copy_input`` (input side)
   * - t1
     - down OTA (tail, reference input, twin input, diode load, output load),
       83 to 119 um, then up OTA (output load, diode load, twin input,
       reference input, tail), 128 to 165 um
   * - t2
     - down ``out_on``, output stack (bot, top), copy stack (bot, top), 86 to
       123 um, then up ``out_on``, output stack (top, bot), copy stack (top,
       bot), 131 to 151 um
   * - t3
     - the 0.5 pF units of twin_down, twin_ref and twin_up, centred at 98.3,
       119.6 and 141.0 um, bottom plates on vss

Each DAC dummy has the type, width, length and orientation of the switch
beside it, with its drain on the outer side where the switch has the plate.
The output stack and the copy stack of a follower are the same pair of
devices moved along by two places, and all four gates sit on one track. The
two inputs of each OTA stand side by side in the same orientation, and so do
its two loads. Each input's drain faces the load that it feeds, which keeps
the mirror and output nodes short.

The twin nets of the devices in row s1 rise past that row's diffusion
channel straight into the gate channel of t1 (the row's lift channel), and
t2 takes its gates from the diffusion channel of t1. Nets of the down and up
followers share tracks end to end where they do not overlap. The twin's own
metal4 spines join its channels and land on row s1's vss, vdd and vbn tracks
and on the top channel:

.. list-table::
   :header-rows: 1

   * - Distance from the centre line, um
     - Twin spines
   * - 80, 81, 83
     - vss, vdd, vbn
   * - 93, 99, 111, 122
     - twin_down, twin_ref, twin_down_mirror, twin_down_copy
   * - 134, 135, 136.5, 147
     - twin_up_out, twin_up_mirror, twin_up, twin_up_copy
   * - 187, 190
     - twin_bias, vlift, down to t1 and t2 from the top channel

The OTA outputs (twin_down_gate and twin_up_gate) set each follower's second
pole. In the first drawing they carried 12.3 and 6.7 fF and the lowest
follower margin fell to 49.9 deg (doc/failures/sc1_twin_gate_nodes.rst).
The four 4 um stacks of the down follower are therefore generated with a
short gate contact and without the via strip and gate bar (generator
settings ``gate_to_polycont 0.14``, ``conn_gates 0``, ``polycov 10``,
``viagate 0``, with ``place_device`` drawing the gate via). That brings the
gate of each stack from 1.77 to 0.87 fF. The stacks stand 1.5 um apart and
1 um above their gate track, the track below the gate track is left free,
and a device with a gate node on its outer diffusion has its ring tapped on
the inner corner. The gate nodes now carry 7.9 fF (down) and 5.9 fF (up)
and the mirror nodes 3.9 and 5.0 fF.

The coupling of the twin nets, from ``build/extracted/sc1.spice`` (``signoff
extract signoff/int1.toml sc1``), is the same in both halves to 0.01 fF:

.. list-table::
   :header-rows: 1

   * - Nets
     - fF
   * - twin_down or twin_up, to any phi, dac or rst net
     - 0.003 at most (phi2d)
   * - twin_ref, to phi1d and phi1db (its own hold switches)
     - 0.038, 0.035
   * - twin_down, twin_up or twin_ref, to sump, sumn, outp, outn, topp or topn
     - 0
   * - twin_down, twin_up, to their own plate
     - 0.11, 0.16
   * - twin_ref, to its own input (through the hold switches)
     - 1.89
   * - any twin net of one half, to a net of the other half
     - 0
   * - twin_bias to vlift
     - 7.3

The twin nodes carry 28.4 fF (twin_down) and 23.5 fF (twin_up) of wiring
beside their 0.5 pF, twin_ref 29.6 fF and twin_bias 52.1 fF. The two copy
nodes, which follow the plate, couple to it by 0.9 fF and to each twin node,
twin_ref and gate node of their half by 0.21 fF at most.

The follower margins come from ``signoff sim signoff/ishotdeltasigma.toml
twin_loop --corner CORNER`` with and without ``--schematic``. Without it,
here and below, the benches run on the netlists that signoff extracts from
``bias``, ``ota1``, ``sc1`` and ``sc1_bare`` as drawn, with the down OTAs'
mirrors at 0.15/0.18 um. At ss_cold the operating point does not converge and
the bench fails (see *Leakage on the hold nodes*).

.. list-table::
   :header-rows: 1

   * - Follower
     - Schematic, ff_hot, deg
     - Extracted, ff_hot, deg
     - Schematic, ss_hot, deg
     - Extracted, ss_hot, deg
   * - down, p
     - 75.01
     - 68.07
     - 90.05
     - 89.69
   * - up, p
     - 86.84
     - 78.32
     - 88.64
     - 80.97
   * - down, n
     - 71.30
     - 62.17
     - 92.74
     - 92.14
   * - up, n
     - 86.26
     - 76.83
     - 88.65
     - 84.88

twin_pm (at least 55 deg) is met at ff_hot with 7 deg to spare, by the down
follower of the negative half. With the first mirror (0.15/0.25 um) the
drawn cell gave 55.1 deg there, and with no wiring at all on its gate node
it would have reached 61.4 deg, so the mirror was shortened to lower the
OTA's output resistance (*Leakage twin follower margin on the extracted
sc1*). At tt the lowest margin is 88.7 deg.

The leakage figures come from ``signoff sim signoff/ishotdeltasigma.toml
int1_leak --corner ff_hot``, with and without ``--schematic``, which also
runs the row's five fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure, ``int1_leak`` at ff_hot
     - Schematic
     - Extracted
   * - leak_ratio
     - 791
     - 1516
   * - charge on the plates without and with the twin, fC
     - -3.154, -0.0040
     - -3.139, -0.0021
   * - follower offsets (down p, up p, down n, up n), mV
     - -2.06, 2.46, -0.45, 3.43
     - -2.06, 2.46, -0.46, 3.42
   * - floors (down p, up p, down n, up n)
     - 0.017, 0.020, 0.035, 0.011
     - 0.017, 0.019, 0.034, 0.012
   * - leak_ratio, five mismatch samples
     - 1.87, 0.477, 0.052, 0.023, 0.155
     - 0.049, 0.189, 0.200, 0.0030, 0.088

The nominal figures of the two netlists agree. Both leave a residual charge of a few aF, so the
ratio itself says no more than that the row's 10 is met. In the mismatch
samples the followers' offsets reach tens of mV on the schematic and on the
layout alike, and the ratio falls below 1. That is a matter of the
followers' input pairs and mirrors, not of the drawing.

Extracted figures
~~~~~~~~~~~~~~~~~

The coupling between the halves is the sum of the capacitors between each
pair of nets in ``build/extracted/sc1.spice``, from ``signoff extract
signoff/int1.toml sc1``. The first drawing had one array with the halves
interleaved and a shared channel router, with every net on a track across the
whole width (commit fff3c3f).

.. list-table::
   :header-rows: 1

   * - Nets
     - First drawing, fF
     - Mirrored halves, fF
   * - outp, outn
     - 99.6
     - 1.34
   * - outp, sumn
     - 66.2
     - 0
   * - outn, sump
     - 49.5
     - 0
   * - sump, sumn
     - 53.2
     - 0.98
   * - topp, topn
     - 22.2
     - 0
   * - platep, platen
     - 19.1
     - 0

What is left sits in the equalisers' own diffusion columns, and the leakage
twin leaves every figure of this table as it was. Every figure of the
positive half equals its negative partner's to 0.01 fF. Each summing node
now carries 244 fF of wiring in all (392 fF before), 101 fF of it to vss, and
each output 341 fF (535 fF before). The first drawing also coupled platen to
sump by 35 fF, which is most of the input coupling that the model's charge
fit sees (doc/model.rst). That coupling is gone, and each plate couples to its
own summing node by 1.45 fF.

The figures below come from ``signoff sim signoff/ishotdeltasigma.toml BENCH
--corner CORNER`` with ``bias``, ``ota1``, ``sc1`` and ``sc1_bare``
extracted. They were measured before the leakage twin, with the plate
dummies of attempt 2. With the twin drawn, ``int1_loop`` at tt gives the same
int1_pm (86.04 deg), int1_cm_pm (88.00 deg), unity gain (1.61 MHz) and
summing nodes (0.202 to 0.726 V), and ``ota1_ac`` at tt the same ota1_gain
(77.13 dB).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - First drawing
     - Mirrored halves
   * - leak_ratio
     - ``int1_leak``, ff_hot
     - 0.891
     - 0.887
   * - leak_ratio, five mismatch samples
     - ``int1_leak``, ff_hot
     - 0.124 to 2.56
     - 0.237 to 1.71
   * - int1_pm, deg
     - ``int1_loop``, tt
     - 86.57
     - 86.04
   * - int1_cm_pm, deg
     - ``int1_loop``, tt
     - 87.89
     - 88.00
   * - differential unity gain in phase 1, MHz
     - ``int1_loop``, tt
     - 1.39
     - 1.61
   * - summing nodes, V
     - ``int1_loop``, tt
     - 0.231 to 0.693
     - 0.202 to 0.726
   * - summing nodes, V
     - ``int1_loop``, ff_hot
     - 0.140 to 0.680
     - 0.106 to 0.716
   * - state1, per period
     - ``model``, tt
     - 8.11e-4 (± 1.6e-5)
     - 2.7e-5 (± 1.1e-5)
   * - t1, d0
     - ``model``, tt
     - 0.1516, 0.1516
     - 0.1505, 0.1505
   * - sndr, dB
     - ``model``, tt
     - 91.2
     - 93.6

The first integrator's growth with its own state (state1) fell thirty-fold
when the halves were parted, and what is left is within three standard
errors of zero. The coupling between the halves was therefore its main
cause. The leakage ratio moves by less than 1%. With less wiring on the
summing nodes the loop is faster and the summing nodes swing further, as on
the schematic. At ff_hot they still stay above the architecture's 0.1 V
budget, by 6 mV instead of 40 mV. At the fast, hot crossings (``signoff sim
signoff/crossings/crossings.toml int1_loop --corner ff_hot_low`` and
``--corner ff_hot_slow_passives``) they dip to 0.069 V and 0.045 V, against
0.095 V and 0.076 V on the first drawing. The pending item on the crossings'
summing nodes is thus further from its budget than before.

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
entry ends in the well net vbnc and it gets an n-well of its own. It is
placed 2.5 um from the vdd well beside it, because NW.b1 needs 1.8 um
between wells on different nets.

``bias.tcl`` gives every device its x and every net its track in each
channel, in the form of ``dacdrive.tcl``. Each row has its gate channel
below it and its drain, source and ring channel above it, and the metal4
spines of ibias, psink, vbpc, vbp, vbnc, vbn, vdd and vss stand at the right
of the rows, 55 to 62 um from the left edge. The first drawing of the cell
was placed and wired by the channel router of ``common.tcl``, with the same
rows. The cell is 62.2 x 85.5 um (5,320 um²), against 62.9 x 88.7 um then.
Magic extracts 24 MOS fingers and the cmim, which LVS matches to the
schematic once parallel fingers are merged, and 210 fF of wiring
capacitance (217 fF on the first drawing).

The figures below come from ``signoff sim signoff/ishotdeltasigma.toml
ota1_ac --corner tt`` and ``signoff sim signoff/ishotdeltasigma.toml
int1_loop --corner tt`` with ``bias`` extracted from each drawing, on the
present ``ota1`` and ``sc1``, also extracted. ``sc2`` is extracted from its
first drawing in both columns and ``reference`` in the second, and the other
cells of the benches come from their schematics. The two drawings of
``bias`` give the same figures to 0.01.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ``bias`` on the channel router
     - ``bias`` on its own tracks
   * - ota1_gain, dB
     - 77.13
     - 77.13
   * - int1_pm, deg
     - 86.11
     - 86.11
   * - int1_cm_pm, deg
     - 88.00
     - 88.00
   * - summing nodes, V
     - 0.202 to 0.725
     - 0.202 to 0.725

When ``bias`` was first drawn, before the leakage twin and the mirrored
``sc1``, the same benches gave ota1_gain 77.13 dB, int1_pm 86.57 deg and
int1_cm_pm 87.89 deg, against 77.13 dB, 86.57 deg and 87.88 deg with
``bias`` from its schematic and 77.13 dB, 86.60 deg and 88.12 deg on the
schematics alone.

The ``ota1_ac`` run takes 12 CPU seconds and ``int1_loop`` about 3 CPU
minutes.

sc2
---

``sc2`` is drawn like ``sc1``, with the positive half on the left of a
vertical centre line and the negative half its mirror image. Each half has
its capacitor array at the bottom and its switches in seven rows above it.
Every row has one device on the centre line (a plate short switch, an
equaliser of the summing nodes or outputs, or the cmc reset), whose
diffusions jog 1.8 um out to their own halves before they rise. The devices
of a half stand 6, 10.5, 15 um and so on from the centre line, and every
dummy stands directly beside its partner with its drain towards it. The
metal4 spines run between the two arrays: cmc on the centre line, the clocks
and resets 1 to 7 um from it, then vcm and the half's own nets out to 18 um.
vdd, vcmi and vss stand between the spines of plate, top, sum and out, and
vss runs between the tracks of a capacitor's two plates in the channels of
the array, so that no wiring adds to Cs2 or Ci2
(doc/failures/sc2_plate_coupling.rst). The cell is 155.9 x 221.0 um.

.. image:: layout/sc2.png
   :width: 400

Each half holds its capacitors as 5 x 7 cmim units of 5.72 um (50 fF) on an
8.5 um pitch, inside a ring of dummy units. The map of the positive half, top
row first, has the centre line on its right:

.. code-block:: text

   . . . . . . .
   . U I I I R .
   . D I I I C .
   . I I I I . .
   . . S S S d .
   . . I I I I .
   . D I I I C .
   . U I I I . .
   . . . . . . .

.. list-table::
   :header-rows: 1

   * - Letter
     - Capacitor
     - Plates (top, bottom)
     - Units per half
   * - I
     - Ci2
     - sum, out
     - 20
   * - S
     - Cs2
     - top, sample_plate
     - 3
   * - d
     - Cd2 (5.42 um)
     - top, dac_plate
     - 1
   * - U
     - output load to vdd
     - out, vdd
     - 2
   * - D
     - output load to vss
     - out, vss
     - 2
   * - C
     - Cc
     - cmc, out
     - 2
   * - R
     - Cr
     - refresh_cmc, refresh_out
     - 1
   * - .
     - dummy
     - vss, vss
     - 32 (28 in the ring)

The three Cs2 units are the middle of the fifth row, and the twenty Ci2 units
are placed point-symmetrically about the middle one, so Cs2 and Ci2 share
their centroid and a linear gradient leaves c2 where it is. Cd2 is a single
unit and cannot share it. It sits at the inner end of the Cs2 row, two
pitches from the centroid, on the same top-plate track. The load and Cc
pairs are symmetric about the middle row. ``place_unit`` would put the
TopMetal1 tab 3 um from the centre, beyond the edge of a unit this small, so
``sc2.tcl`` places its units with its own ``place_small_unit``, whose tab
rises 1 um from the centre (doc/failures/sc2_small_unit_tab.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - On the centre line
     - Each half, from the centre line outwards
   * - s1
     - ``xshort_n``
     - its plate dummy, then the Cs2 input switches, each with its dummy
   * - s2
     - ``xshort_p``
     - its plate dummy, then the vcm and DAC switches of the Cd2 plate, each
       with its dummy
   * - s3
     - ``xreset_sum_n``
     - its dummy, the top-plate vcmi switch and its dummy, then the two
       summing switches, each between its top-plate and summing-node dummies
   * - s4
     - ``xreset_sum_p``
     - its dummy, then the summing-node vcmi reset and its dummy
   * - s5
     - ``xreset_out_n``
     - the output vcm resets
   * - s6
     - ``xreset_out_p``
     -
   * - s7
     - ``xreset_cmc``
     - the six refresh switches of Cr

From ``build/extracted/sc2.spice`` (``signoff extract signoff/int2.toml
sc2``), each summing node carries 116 fF of wiring, 72 fF of it to vss and
20.1 fF to its own output, most of that the fringe of the Ci2 units. Each
output carries 130 fF, each top plate 36 fF (2.5 fF of it to its Cs2 plate
and 0.9 fF to its Cd2 plate), each Cs2 plate 43 fF and each Cd2 plate 32 fF.
Every figure of the positive half equals its negative partner's. The halves
couple only inside the devices on the centre line, by 0.39 fF (outp, outn),
0.31 fF (sump, sumn) and 0.32 fF (the Cs2 plates).

The figures below come from ``signoff sim signoff/ishotdeltasigma.toml
int2_loop --corner tt``, with ``sc2`` from its schematic (with its estimated
wire loads), from its first drawing, and as drawn now. ``bias`` and
``dacdrive`` are extracted in the first two runs, and ``bias``, ``dacdrive``
and ``reference`` in the last, which leaves these figures as they were. The
other cells come from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure, ``int2_loop`` at tt
     - ``sc2`` schematic
     - First drawing
     - ``sc2`` extracted
   * - int2_pm, deg
     - 83.73
     - 85.62
     - 86.11
   * - int2_cm_pm, deg
     - 83.67
     - 85.24
     - 85.69
   * - differential unity gain, phase 1 and phase 2, MHz
     - 5.32, 2.90
     - 3.71, 2.21
     - 3.29, 2.00
   * - c2
     - 0.1499
     - 0.1550
     - 0.1499
   * - d2
     - 0.0449
     - 0.0436
     - 0.0449

The extracted capacitance, 72 fF of it on each summing node to vss, slows
the loop by about a third and raises both margins. c2 and d2 are those of
the schematic to 0.1 %. On the first drawing, whose spines of top plate and
Cs2 plate ran side by side, c2 was 3.4 % high and d2 2.8 % low.

``sc2`` is also the load of the first integrator. ``signoff sim
signoff/ishotdeltasigma.toml int1_loop --corner tt`` gives int1_pm 86.04 deg
with ``sc2`` from its schematic and 86.10 deg with it extracted, int1_cm_pm
88.00 deg in both, and summing nodes from 0.202 to 0.726 V and from 0.202 to
0.725 V. ``bias`` and ``reference`` are extracted in both runs.

reference
---------

The divider's ten rhigh segments (0.5 x 31 um, 100 kOhm each) stand in one
row at a 3 um pitch, closed at each end by a dummy segment with both heads
on vss, and each segment has its own guard ring on vss. Along the row the
segments read

.. code-block:: text

   dummy rtop1 rbot2 rtop2 rbot1 rmid rbot4 rtop5 rtop4 rtop3 rbot3 dummy

Counted in pitches from the middle of the row (-4.5 to 4.5), the positions
of the segments below vcmi (rbot1 to rbot4) add up to zero, and those below
vcm and below vlift to half a pitch. Ten positions symmetric about the
middle leave no odd group a sum of zero, so half a pitch is the best that
vcm (five segments) and vlift (one) can get. A gradient of 1 % per pitch in
the sheet resistance then leaves vcmi where it is and moves vcm by 0.6 mV at
1.2 V, where the segments in chain order would move it by 15 mV. The heads
rise and drop on metal2 into a channel of tracks above and one below the
row, where the taps are joined.

Above the divider, the 25 decoupling units (30 um, 1.35 pF) stand in five
rows of five, from the bottom: vcm to vss, vcm to vdd, vcmi to vdd, one
vcmi to vdd beside four vcmi to vss, and vcmi to vss. Each row has a channel
above it, and four spines at the right join the channels to the divider's.
The cell is 176.5 x 231.6 um.

.. image:: layout/reference.png
   :width: 400

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so neither the
kit's deck nor Magic reading the GDS back would see a resistor there. The
Makefile's rule for ``build/layout/reference.gds`` therefore runs
``scripts/layout/rhigh_layers.py`` after Magic. It adds both layers over
each resistor's poly, heads included, grown by 0.18 um, which is how Magic's
own GDS output rules derive them, and it fails if the GDS holds no rhigh
body. The segments are generated with 'bar 0' (CntB.h1). The ring of each
segment carries metal1 narrower than a via1, so its tap gets a pad at the
corner (doc/failures/reference_ring_tap.rst).

With ``reference`` extracted, ``signoff sim signoff/ishotdeltasigma.toml
int2_loop --corner tt`` gave the same figures as with its schematic, to
four digits, on the first drawing of ``sc2`` (c2 0.1550, d2 0.04364,
int2_pm 85.62 deg). ``signoff sim
signoff/ishotdeltasigma.toml int1_leak --corner tt`` gives leak_ratio 5.451
against 5.467 and the same bare charge (-0.00768 fC). Its five mismatch
samples are drawn afresh once the divider's netlist changes, and lie between
0.00079 and 0.040 against 0.00022 and 0.026 before, far below the row in
both cases.

Results
-------

From ``signoff run signoff/int1.toml --only drawn,drc,lvs,pex`` and
``signoff run signoff/int2.toml --only drawn,drc,lvs,pex`` (extracted
layout):

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - ``ota1``
     - 63.4 x 177.9
     - 11,280
     - 676
     - clean
     - 24 devices, 11 ports
   * - ``sc1``
     - 380.4 x 336.5
     - 127,986
     - 2,218
     - clean
     - 183 devices, 29 ports
   * - ``sc1_bare``
     - 365.9 x 317.6
     - 116,195
     - 1,594
     - clean
     - 99 devices, 29 ports
   * - ``bias``
     - 62.2 x 85.5
     - 5,320
     - 210
     - clean
     - 13 devices, 7 ports
   * - ``ota2``
     - 48.4 x 100.5
     - 4,866
     - 265
     - clean
     - 27 devices, 11 ports
   * - ``comparator``
     - 46.4 x 115.3
     - 5,348
     - 249
     - clean
     - 54 devices, 9 ports
   * - ``clockgen``
     - 74.4 x 106.5
     - 7,920
     - 296
     - clean
     - 68 devices, 13 ports

From ``signoff run signoff/int2.toml --only drawn,drc,lvs,pex``, which
checks ``bias`` again among the cells of the second integrator's
configuration:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - ``dacdrive``
     - 39.5 x 29.2
     - 1,151
     - 76
     - clean
     - 20 devices, 9 ports
   * - ``sc2``
     - 155.9 x 221.0
     - 34,458
     - 999
     - clean
     - 137 devices, 26 ports
   * - ``reference``
     - 176.5 x 231.6
     - 40,854
     - 509
     - clean
     - 35 devices and 2 dummy segments, 5 ports

The wiring capacitance is signoff's ``wiring_fF`` figure, the sum over all
nets, which includes the bottom plates of the capacitor array. The same run
gave ota1_gain on the channel router's ``ota1`` from 69.4 dB (ss_hot) to
79.1 dB, with the bench's ``bias`` cell extracted too. The ``ota1`` of its
own tracks was run at tt only (above).

What extraction changed
-----------------------

In ``signoff/ishotdeltasigma.toml`` the drawn cells carry their ``layout``
key, so every bench that includes them simulates the extracted netlists. The
table below was measured on the first drawing of ``sc1`` and before ``bias``
was drawn, with ``bias`` from its schematic (the ``bias`` section gives the
tt figures with it extracted, and the ``sc1`` section those of the mirrored
halves). The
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
less than 1.1 degrees. In that drawing of ``sc1`` the outputs carried 180 to
190 fF to vss and the summing nodes about 115 fF, and the halves coupled to
each other by 50 to 100 fF (outp to outn, outp to sumn, sump to sumn),
because their tracks ran side by side in most channels of the array. The
extra summing-node capacitance divides the DAC step, so the summing nodes
swing less on the layout. At ff_hot the schematic goes 15 mV below the
architecture's 0.1 V budget, and that drawing stayed 40 mV above it.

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
output dummy in the half table of ``ota1.tcl`` onto a net of its own, so
both NMOS output dummies lose their drains. The ``[[fault]]`` entry in
``signoff/int1.toml`` expects LVS of ``ota1`` to fail, and ``signoff run
signoff/int1.toml --only faults`` passes with it.
