Held sample distorted by the first-bit comparator
=================================================

Once the first-bit switch stayed closed until the decision, the first-bit comparator's gates became
part of the held sample. With the preamp's 64/0.35 um input pair the sample bench read 54.6, 59.5 and
52.8 dBc at typical, slow_cold and fast_hot, against 73.3 dBc at slow_cold with the earlier 16/0.5 um
pair. A deck of two sampling switches read 54 dBc at typical with the comparator as the load and 82 dBc
with a linear 80 fF load. The error was a third harmonic, and beyond about 400 mV of input the held
difference moved by up to 1 mV between the sampling instant and the latch.

Cause
-----

Beyond about 400 mV the pair leaves its linear range. The side that takes both tail currents drops
about 1.3 V across its load, so its cascode and input device enter triode and the pair drain follows
the output, which settles through the trim network. On the other side the input device cuts off and
its cascode carries no current, so the drain floats. It drifted by 50 mV in the 2 ns after sampling
and moved the gate through the overlap capacitance. The gate capacitance of one input ranged from 60
to 168 fF over the input range, and the integral of the gate currents accounted for the whole drift.

Fix
---

Two lvt pfet diodes hold the preamp outputs within 0.6 to 0.7 V, so the loaded cascode stays
saturated, and a keeper of about 5 uA from the tail bias holds each cascode on when its input device
cuts off. The first-bit instance uses a 16/0.5 um pair, a parameter of the same cell, whose gate
capacitance ranges from 21 to 43 fF. The sample bench then reads 72.2, 75.7 and 69.7 dBc. The clamp
and keepers alone brought the 64/0.35 um pair to 60 dBc in the two-switch deck, and a 24/0.5 um pair
read 67.5 dBc at fast_hot.
