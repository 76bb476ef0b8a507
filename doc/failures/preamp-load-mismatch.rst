Preamp offset from small load resistors
=======================================

The first loads were built from res_high_po_0p35 units of l=1 um for the trim taps and l=2.2 um
for the main part. Twenty mismatch samples of the preamp alone at slow_cold, at mid trim code, gave
an rms input offset of 8.3 mV for the single comparator and 14.4 mV for the dual one (largest
38.6 mV, from a scratch bench of the preamp), more than the trim range of about 45 mV could cover
at 4 sigma.

Cause
-----

The kit gives res_high_po a body mismatch of 0.0347 / sqrt(w l) and an 8.5 % mismatch of its
590 ohm heads. A 0.35 um x 1 um unit therefore mismatches by about 6 %, and because the degenerated
pair has a gain near 2 (near 1 a pair in the dual comparator), each percent of load mismatch costs
about 2.5 mV at the input.

Fix
---

Every load resistor is res_high_po_2p85 (l=13.8 um for the tap units, l=25.5 um for the main part),
whose heads are 130 ohm with 1.5 % mismatch. The same twenty samples give 4.1 mV for the single
comparator and 6.7 mV for the dual one (the same scratch bench at
slow_cold, twenty samples).
