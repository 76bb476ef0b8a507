Whole-converter decks limited by their own step control
========================================================

The convert run at typical read 0.999 and 1.008 LSB of code error on the two mismatch samples, and
the second sample converted -1.56 mV on DAC B as 252 where A gave 255: B's held top plate after the
MSB step was 4.3 mV short of A's, and the first-bit nodes had jumped by 40 mV while the first-bit
switch opened.

Cause
-----

The converter decks ran at xtrtol=7, the analog default, because XSPICE otherwise lowers the
truncation tolerance to 1 for the whole circuit. A deck of the first 832 ns of the convert run at
typical with one mismatch draw, run at xtrtol=7, 4, 2 and 1 with nothing else changed, held the top
plates at the first-bit latch within 0.31 mV rms of one another. After the MSB step the xtrtol=7
run differed from the xtrtol=1 run by 3.7 mV rms and 9.7 mV at most, the xtrtol=4 run by 2.6 and
5.5 mV, and the xtrtol=2 run by 0.78 and 1.57 mV. Almost all of it arose in the 0.3 ns while the
first-bit switch opens: its gate falls by 2.4 V, the comparator's side of the switch floats and
fell by 200 to 400 mV, and the first-bit nodes ended up to 35 mV apart between xtrtol=2 and 1. At
the bus 1 mV is about 0.3 LSB.

Fix
---

The converter decks run at xtrtol=2, as the sample bench already did for the sampling edge, and the
first-bit switch no longer drags its floating side at turn-off (see the note on the first-bit
switch's turn-off). With both, the xtrtol=2 run stays within 0.53 mV rms and 1.03 mV of the
xtrtol=1 run after the MSB step. The 832 ns deck took 1208 s of CPU at xtrtol=2, 1665 s at
xtrtol=1 and about 480 s at xtrtol=7, so xtrtol=1 would put a convert run past its 30-minute budget.
