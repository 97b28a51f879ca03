OTA gain short of 60 dB with a plain NMOS cascode
=================================================

What failed
-----------

The first folded cascode had the usual two-device NMOS branch (sink on
``cmc``, one cascode on ``vbnc``) with ideal bias voltages and the output
dummies in place. Its DC gain stayed below the 60 dB row at the hot corners,
whatever the cascode bias:

========  ==========================  ==========================
corner    sink and cascode L = 2 um   sink and cascode L = 5 um
========  ==========================  ==========================
ss_hot    51.4 dB                     57.9 dB
ff_hot    53.6 dB                     59.5 dB
========  ==========================  ==========================

These are schematic figures from scratch AC runs with a behavioural
common-mode loop, not from the ``ota1_ac`` bench.

Cause
-----

NMOS output resistance in this kit is poor. At 2 uA and 0.2 V the intrinsic
gain gm ro of an sg13_lv_nmos is only 15 to 30 at L = 0.5 to 5 um, and a 4 uA
sink reaches about 0.5 MOhm. The NMOS branch then sets the output resistance at
about 20 MOhm, while the PMOS branch gives 250 to 570 MOhm.

Fix
---

The sink is cascoded too. A third NMOS (``Xmidp``/``Xmidn``, W/L = 4/2 um)
sits between the sink and the folding node and shares ``vbnc`` with the fold
cascode. Its W/L is a quarter of the fold cascode at twice the current, so its
higher Vgs leaves about 0.2 V across the sink without a fourth bias line. A
first try with the middle device as large as the fold cascode left only 50 mV
across it and gave 56 to 60 dB.

With this stack the optimum ``vbnc`` lies near 0.57 V at every corner, which an
NMOS diode does not track (its Vgs spans 0.17 to 0.38 V over the corners). The
bias cell therefore makes ``vbnc`` from a strong-inversion PMOS level device
(W/L = 1/2 um at 1 uA), which puts ``vbnc`` between 0.48 and 0.61 V. The
``ota1_ac`` bench now gives 70.7, 71.9, 65.1 and 67.2 dB at tt, ss_cold,
ss_hot and ff_hot.

Known limit
-----------

Three NMOS devices share 0.54 V of output common mode at 1.08 V. At ss_cold the
gain is still 63.9 dB at +-0.44 V differential output, but at ss_hot, where
each device needs more drain voltage, it falls to 52.5 dB at +-0.3 V and
41.7 dB at +-0.44 V (scratch DC sweep).
