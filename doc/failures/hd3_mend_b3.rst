Third harmonic mends that raised the harmonic
=============================================

Failure
-------

The model's third harmonic at -6 dBFS was taken to come from OTA1's gain
collapse at the hot corners, so two mends were tried in the model at ss_hot:
y1's swing scaled down through a1 (with c2 raised to keep the loop), and
OTA1's gain held over a wider output range. Both raised the noise-free
harmonic instead of lowering it, from -93.8 dBc to -91.4 dBc with the swing
at 0.85 and to -89.5 dBc at 0.5, and to -91.3 dBc with the gain held 1.25
times wider (``scripts/hd3_mend.tcl`` on the model bench run of 150de68).

Cause
-----

Most of the harmonic comes from the charge fit's settling term
b3 (u - v)^3, not from e1. With b3 set to zero the harmonic at ss_hot is
-98.1 dBc, and with e1 taken out it is -89.3 dBc. The fitted b3 there
(-4.0e-5) has the opposite sign to e1's cubic, so e1 partly cancelled it, and
each mend removed the cancelling part. The b3 at ss_hot and ff_hot is
within one standard error of zero (6.0e-5 and 4.2e-5), and at the ends of
that error the harmonic runs from -83 to -91 dBc, so the figure that the
bench prints at the hot corners replays the fit's noise. At tt b3 is resolved
(1.32e-5 +- 0.34e-5) and alone gives -100.1 dBc, against -99.6 in all.

Fix
---

None yet. The mend script prints e1's part alone beside the total, and the
bench prints the noise share under the harmonic. A mend of the harmonic
needs b3 resolved to about 4e-6 at the hot corners first, and then brought
below about 1.2e-5 at every corner.
