Reference C-DAC top plates below VCM after their reset
======================================================

The first trim bench run after calibration put the reference C-DAC's top plates at 0.886 V common
mode at the cycle-1 latches (typical), while the bench held the bus at VCM. A scratch deck of the
reference C-DAC alone (reset pulse, then the cycle-1 groups, loaded with 120 fF a side for the
comparator gates) gave a common mode 11.9 mV below VCM at typical, 10.3 mV at slow_cold and 15.5 mV
at fast_hot. The outer comparators' cycle-1 thresholds move by up to 28 uV for each millivolt of
common-mode difference between their two pairs (see the note on the pairs' common mode).

Cause
-----

The bootstrapped reset switches of the top plates (w=12) leave their channel charge on the floating
plates as they open at the end of the hand-over pulse.

Fix
---

An equal charge is kicked onto both top plates through 7 fF capacitors (cap_mim_m3_1, 1.7 um
square) by an inverter chain that rises two slow gates after the pulse ends. The same scratch deck
gives the common mode 0.6 mV above VCM at typical, 1.8 to 3.4 mV above at slow_cold and 1.9 mV below
at fast_hot.
