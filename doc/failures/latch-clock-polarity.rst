Latch clock in phase with CLK
=============================

The first clock block took the latch clock LCK from the second inverter of the clock buffer through
two more inverters, so LCK followed CLK 0.3 ns late and the comparators fired on the rising edge
instead of the falling edge. The first convert run at typical showed LCK high from 0.3 ns after each
rising edge of CLK to 0.3 ns after the falling edge, and so did a scratch run of the reference C-DAC
settling.

Cause
-----

The label of the latch clock said "high while CLK is low", but the inverter count gave the
opposite. The clock block's own check compared edge times, not edge directions.

Fix
---

LCK is taken from the inverted clock CKB through two inverters, so it rises about 0.4 ns after the
falling edge of CLK and the SR latches hold each decision across the next rising edge, where the
controller captures it.
