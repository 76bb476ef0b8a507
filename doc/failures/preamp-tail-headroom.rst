Preamp tail in triode at 0.9 V common mode
==========================================

The first preamp used nfet_01v8_lvt inputs of w=4 l=0.5 and tails of w=8 l=0.5. At typical the
operating point put the common source at 0.10 V, so the tail was in triode and carried 77 uA
instead of 115 uA.

Cause
-----

The lvt device is not as low in threshold as its name suggests: about 0.54 V at l=0.5 and 0.60 V at
l=0.25 at typical, higher at slow_cold. With 0.9 V at the gates and a 0.23 V overdrive, the input
took 0.8 V of the 0.9 V common mode.

Fix
---

The inputs are w=16 l=0.5, where the lvt threshold is lowest, and the tails are w=16 l=0.5 with a
mirror ratio of 5 from the bias diode. The tail now sees 0.16 V at slow_cold against a saturation
voltage of 0.12 V. Note that this margin is small, and the tail current falls first if the input
common mode drops below 0.9 V.
