Preamp tail in triode at the cycle-1 threshold
==============================================

With the first preamp (nfet_01v8_lvt inputs w=16 l=0.5, tails w=16 l=0.5) the dual comparator was
held at its 200 mV cycle-1 threshold at slow_cold with both pairs at 0.85 V common mode. The
operating point put the low-side source at 0.081 V against a tail vdsat of 0.111 V, so that tail
was 30 mV into triode (scratch operating point of the dual comparator).

Cause
-----

At the threshold the low-side gate sits 100 mV below the common mode and part of the tail current
crosses the degeneration, so the low-side source falls well below its balanced value. The lvt input
needed about 0.67 V of gate-source voltage at ss and -40 C, which left the tail about 0.08 V.

Fix
---

The inputs are w=64 l=0.35, which lowers the gate-source voltage by about 54 mV, and the tails are
w=128 l=1, whose vdsat is 0.066 V at slow_cold. At 0.85 V the low-side tail keeps 68 mV above vdsat
at the 200 mV threshold, and the single comparator keeps 57 mV at 250 mV input (same scratch
operating point).
