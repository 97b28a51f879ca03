Leakage twin follower margin on the extracted sc1
=================================================

Failure
-------

The first drawing of the leakage twin passed DRC and LVS, but on its
extracted netlist ``signoff sim signoff/ishotdeltasigma.toml twin_loop
--corner ff_hot`` gave a lowest follower margin of 49.9 deg, against the
twin_pm row's 55 deg and 65.2 deg on the schematic. The down followers lost
12 to 15 deg and the up followers 11 to 12 deg.

Cause
-----

Each follower's OTA output drives the gates of four stack devices. That node
has no low-impedance path, so its capacitance sets the loop's second pole,
and on the extracted netlist each fF on the down follower's gate node cost
1.3 to 1.6 deg at ff_hot. The node carried 12.3 fF of wiring in the first
drawing. About 7 fF of it came from the four 4 um PMOS stacks themselves.
With the generator's settings for short devices, a 4 um gate has a poly head,
a contact, a via strip and a metal2 bar along its whole length, 1.77 fF in
all. The rest was the gate track and the two drain stubs of the OTA, and a
track of the tail node running beside the gate track. The mirror node
carried another 6.5 fF, 0.9 fF of it from the spine of the copy node beside
its own spine.

Removing the gate nodes' wiring capacitance from the extracted netlist
brought the margin back to 66.9 deg, and removing that of the twin nodes
changed it by about 1 deg, so the gate nodes were the whole cause.

Fix
---

The 4 um stacks are generated with a short gate contact and without the via
strip and gate bar (``gate_to_polycont 0.14``, ``conn_gates 0``,
``polycov 10``, ``viagate 0``), and ``place_device`` draws the single gate
via. Each stack gate then carries 0.87 fF. The stacks stand 1.5 um apart and
1 um above their gate track, the track below the gate track is left free,
each OTA input's drain faces the load it feeds, and a device whose outer
diffusion is a gate node has its ring tapped on the inner corner. The copy
node's spine moved away from the mirror and reference spines.

The down follower's gate node fell to 7.9 fF and its mirror node to 3.9 fF,
and the lowest margin at ff_hot rose to 55.1 deg. With only the stacks' own
gate capacitance on the node it would be 61.4 deg, so the layout alone could
not bring it to 60 deg with four 4 um stacks on one OTA output. The down
OTA's PMOS mirror then went from 0.15/0.25 um to 0.15/0.18 um, in the
schematic and the drawing, which lowers the OTA's output resistance and so
moves its pole above the crossover. The lowest margin at ff_hot became
62.2 deg on the extracted cell, and the down followers' offsets at ff_hot
-2.1 and -0.5 mV, against -0.9 and +0.2 mV before.
