Mid-scale error from the interleave switch's booster
====================================================

Without mismatch the convert runs read codes 254 and 257 for inputs of -0.5 and +0.5 LSB: codes 255
and 256 were narrow, about 0.5 LSB at mid-scale before any mismatch (convert at typical, read from
its waveforms). At typical the bus was static to 0.001 LSB over the 0.5 ns before each latch, so
the error is not settling.

A first lead that was wrong
---------------------------

A scratch deck of the core with its controls from sources (typical, 100 ns, trtol=2, a DC input of
-0.5 LSB) read the cycle-2 step 0.48 % large against the cycle-1 step, and 0.02 % small with the
comparator bank's bus inputs buffered and a linear 180 fF load in their place. The first version of
this note named the comparator pairs' input capacitance as the cause. It was not: a capacitance that
is a function of the node voltages stores no charge of its own, so it changes the bus voltage of
each step but not the residue at the last decisions, which sit near zero. The buffered deck's final
residue was 0.85 LSB against the 1.50 LSB that the charges give, as in the plain deck.

Cause
-----

The same deck, read as charges (the top plate before the join in units of its 64-group step, minus
the 126 units of the later steps), put the final residue 0.65 LSB short at typical, 0.37 at
slow_cold and 1.06 at fast_hot. The second cut's convert run at typical in CI, read the same way,
put it at 0.4 to 1.0 % of the residue at the join, with the sign that shrinks it, for every input.
Ideal switches in place of one family at a time (sampling, first-bit, interleave of dac a,
interleave of dac b, bus reset, dac group switches) each left it within 0.05 LSB of 0.65; an ideal
interleave switch closes at the enable's midpoint, earlier than the bootstrapped one, and that run
was not read further. With every bootstrapped switch and the bus reset ideal it read 0.000 LSB, both
with the comparators buffered and with ideal dac group switches. The interleave switch took its
booster from the top plate (IN), and moving the booster to the bus side (below) removed two thirds
of the error, so the booster's turn-on is the main part. The likely path, not measured on its own:
at turn-on the booster's bottom plate is pulled from ground towards IN while the precharge pfet of
the boost capacitor still conducts, so part of that charge goes to VDD. It is drawn in proportion to
each side's voltage, so the two sides lose different charges and the residue shrinks at the join.

Fix
---

The interleave switches take their booster from the bus side. At turn-on the bus has just been
reset to VCM on both sides, so the loss is common mode. The residue error in the scratch deck fell
from 0.65 to 0.23 LSB at typical, from 0.37 to 0.08 at slow_cold and from 1.06 to 0.32 at fast_hot.
Delaying the booster's early bottom-plate device by two gates as well left it at 0.23 LSB, so that
change was not kept. The rest is not traced: with the booster on the bus side, ideal sampling and
first-bit switches left 0.26 LSB and an ideal bus reset 0.28 LSB. With it, convert at typical read
0.121 LSB of code error without mismatch and 0.818 and 0.707 LSB on the two mismatch samples
(0.175, 1.011 and 0.749 before). The reference C-DAC's replica of the interleave switch has both terminals on the
reference top plate, so it is unchanged.
