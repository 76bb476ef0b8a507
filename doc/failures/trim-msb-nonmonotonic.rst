Trim step reversed at the MSB transition
========================================

The first trim load was sized from the nominal resistance of res_high_po (590 ohm of heads plus
1112 ohm per um at w=0.35). A static sweep at typical (scratch run) gave a threshold step of -2.06 mV
from code 127 to 128, against +0.58 mV for the neighbouring codes, and only +0.17 mV from 63 to 64.

Cause
-----

The kit's res_high_po model raises the head resistance at low voltage by a term that scales with
1/sqrt(l). Far below 1.7 V across the resistor this adds about 0.22/sqrt(l) to the heads, so the
short tap resistors and the short coarse segments were up to 30 % higher than intended. The ratio
of the coarse tap to the fine tap and the weight of each coarse bit were off by several LSB.

Fix
---

Each group of segments is now built from one unit resistor (coarse unit l=60.43 um, fine unit
l=24.91 um), in parallel or in series by bit, so that the binary ratios no longer depend on the head
resistance. The two unit lengths were fitted in simulation to the LSB and to the step at the
fine-to-coarse boundary, and the switch widths of bits 4 to 7 were fitted so that every major
transition near mid code steps by the LSB within 0.02 mV at typical. The sweep of all 256 codes
is monotonic at every corner, with a largest step of 0.55 mV at fast_hot and a range of 53 mV at
slow_cold (``signoff sim ... trim_static``, scratch run).
