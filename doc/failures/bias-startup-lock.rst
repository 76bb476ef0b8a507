Bias start-up held the loop off at slow_cold
============================================

The first start-up device of the constant-gm bias connected the pfet mirror gate (``PB``) to the
diode node (``NBIAS``) while the kick node was high. At slow_cold the operating point stayed there
with 76 nA in the core instead of about 18 uA, so every tail was off.

Cause
-----

With ``PB`` and ``NBIAS`` tied together, the pfet mirror and the nfet diode share one node, and
current flows only when the supply exceeds the sum of both thresholds. At ss and -40 C the long pfet
has a threshold near 1.13 V and the nfet near 0.71 V, which is more than the 1.7 V supply.

Fix
---

The start-up nfet now pulls ``PB`` to ``VSS`` (w=0.42 l=1), so the pfets inject current into the
diode, and the kick is released when ``NBIAS`` rises. The core pfets were widened to w=8 l=1 to
lower their gate drive. A scratch operating point of the bias cell at the three corners found the intended state, and the
startup bench (``signoff sim ... startup`` at typical, slow_cold and fast_hot) settles
within 0.05 us after both ramps.
