Mid-scale error from the bus comparators' input capacitance
===========================================================

Without mismatch the convert runs read the residue after the MSB step 0.4, 0.6 and 0.8 LSB short
against the cycle-1 threshold at typical, slow_cold and fast_hot, and the cycle-2 and cycle-3 steps
0.4 to 0.9 % large, about 0.5 LSB at mid-scale before any mismatch (convert at each corner, read from
its waveforms). At typical the bus was static to 0.001 LSB over the 0.5 ns before each latch, so
the error is not settling.

Cause
-----

A scratch deck of the core with its controls from sources (typical, 100 ns, trtol=2) read the
cycle-2 step 0.48 % large against the cycle-1 step. The error stayed with ideal references (0.48 %),
with the junctions of every bootstrapped switch removed (0.51 %) and without the join kicks
(0.52 %), and fell to -0.02 % when the comparator bank's bus inputs were buffered and a linear
180 fF load took their place. The three bus comparators' 64/0.35 um input pairs are degenerated
to be linear to about 250 mV, while the cycle-1 residue reaches about 290 mV at the bus, so their
gate capacitance, part of the bus node, changes with the residue.

Fix
---

Not made yet. It belongs on the bus side of the preamps (the size of the pairs against their
linear range, or a bus swing inside it), and it is listed with codes_typical in signoff/pending.
