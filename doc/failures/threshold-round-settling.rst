First decision of a threshold round before the ties settle
==========================================================

In rounds 2 and 3 of the calibration the bus is tied to the reference C-DAC at the cycle-1
threshold, and trim bit 7 was decided on the first latch after the ties closed. In the trim bench at
slow_cold the bus and the reference were still about 10 mV apart at that latch on one mismatch draw
(0.07 mV at typical). Bit 7 then went the wrong way, and the search ended at the edge of the wrong
half (code 128 against a zero code of 141 for the upper comparator, 127 for the lower one on another
draw), which the closing test of one code cannot repair. The cycle-1 thresholds were left 3.1 and
4.1 mV off.

Cause
-----

The ties were an lvt nfet of 1 um and an lvt pfet of 2 um. At slow_cold, with about 0.8 V of gate
drive on the nfet against a threshold raised by body effect, they settled the bus onto the
threshold with a time constant near 1.5 ns, read from the trim bench's waveforms.

Fix
---

The ties are four times wider (4 um nfet, 8 um pfet), which puts the time constant near 0.4 ns, and
every round waits two clocks instead of one before bit 7. The trim bench prints the comparators'
input at the first decision of each round (``tie_error_round1_mv`` to ``tie_error_round3_mv``). On
the same deck at slow_cold without mismatch they read 0.008, 0.009 and 0.023 mV.
