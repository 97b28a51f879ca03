Leakage dummies on cmc
======================

What failed
-----------

The first sc1 had rail-tied PMOS dummies beside the three NMOS switches on
cmc (the reset switch to vbn and the two refresh switches). At ff_hot, with a
behavioural OTA in a scratch transient, the output common mode settled
63 mV below vcm after release and stayed there.

Cause
-----

The three dummies put about 3.5 nA into cmc (operating point at ff_hot,
phase 1). The refresh capacitors must take that charge out again every
cycle, which they only do with a standing error of roughly I x T / Cr
(3.5 nA x 6.67 us / 0.25 pF, about 90 mV) between Cc and its nominal charge.
The switches on cmc themselves see almost no voltage and leak little.

Fix
---

cmc carries only the common mode and is refreshed every cycle, so it gets no
dummies in sc1 and sc2. In the same scratch run the common mode then stays
within 0.7 mV of vcm.
