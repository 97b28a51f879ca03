vcm pulled during reset
=======================

What failed
-----------

With the OTA1, bias and reference cells and a 5 us supply ramp (scratch
transient, tt), the sc1 output common mode was 45 mV below 0.5 VDD in the
first reset cycle. It followed the vcm net to within 1 mV, so the reference
itself had sagged.

Cause
-----

Reset ties the outputs to vcm. The 3 pF output loads went to vss, so on the
ramp they pulled the 1 MOhm vcm divider off the ratio of its own split
decoupling, and the divider needs several 5 us time constants to recover.

Fix
---

Half of each output load now goes to vdd and half to vss, so the outputs
follow 0.5 VDD on the ramp by themselves. The common mode is then 26 mV low
in the first reset cycle and 0.5 mV low at the end of the phase in which rst
is released (tt, same run). sc2 splits its load the same way.

What remains
------------

Ci1 sits between vcm and vcmi during reset and still loads both taps on the
ramp. At ff_hot OTA1 sinks about 0.46 uA from outputs held at vcm with cmc at
vbn (operating point, scratch), and during reset that current flows into the
vcm tap, which sags by about 70 mV. The output common mode then starts 84 mV
low at release and is within 10 mV of vcm about nine cycles later. At ss_hot
it starts 36 mV low. This is not fixed in sc1. It needs a stiffer vcm or an OTA1 that balances closer to
cmc = vbn at ff_hot.
