OTA outputs pulled to vss during reset after a finger change
============================================================

Failure
-------

Once ota1 was drawn with a few wide fingers instead of 2 um ones, the
modulator at ss_cold held both OTA outputs near 0.1 V from the middle of the
reset until about 100 us, and the comparator, fed from an OTA2 output common
mode of 0.22 V, took over 300 ns to decide. The transient stopped there with
"timestep too small". At tt the OTA1 output common mode started at 0.07 V.

Cause
-----

During reset cmc is tied to vbn, and the OTA balances there only if the bias
cell's diodes are exact replicas of the OTA's sinks and top sources. The
drawing had widened the fingers of the top sources and sinks, first without
touching the bias cell and then with a vbn source of one 12 um finger against
24 um top-source fingers. In weak inversion the width of a finger moves the
current enough that the OTA needed cmc 12 mV below vbn at ss_cold (ota1_ac's
cmc search against the bias cell's vbn), and the reset ties at the outputs
could not hold the difference.

Fix
---

Each mirror family keeps one finger width: 6 um for every device on vbp (the
bias diode, the vbn source, the top sources and tails of both OTAs) and 8 um
for every device on vbn or cmc (the vbn diode and the sinks of both OTAs).
cmc at balance is then within 1 mV of vbn at tt and ss_cold (3 mV at ss_hot
and 8 mV at ff_hot, where junction currents differ), and all twenty modulator
transients ran with the OTA1 output common mode inside its swing budget.
