Latch offset through a low-gain preamp
======================================

With the StrongARM input pair at w=4 l=0.15, twenty mismatch samples of the whole comparator at
slow_cold (binary search on the held decision, mid trim code) gave an rms offset of 7.2 mV for the
single comparator and 13.0 mV for the dual one, from a scratch bench of the comparator alone. At 4 sigma the dual comparator needed 52 mV of trim
range against 45 mV available at -40 C.

Cause
-----

The degenerated preamp gains only about 2, and the dual comparator's halved load gives each pair
about 1, so the latch offset (about 12 mV at the latch input) reaches the input nearly unattenuated.

Fix
---

The latch input pair is w=8 l=0.3, four times the area, and the trim range was raised to 53 mV at
slow_cold. With the final trim load the same twenty samples give 6.2 mV for the single comparator
and 10.9 mV for the dual one (the same scratch bench at slow_cold,
twenty samples), so the dual comparator's 4 sigma of 44 mV lies inside the
53 mV range, which a scratch static sweep of every trim code measured. The decision time at slow_cold and -40 C
stayed below 0.68 ns. Note that twenty samples leave the sigma uncertain by about 16 %, so this margin
is thin.
