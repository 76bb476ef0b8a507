Hand-over pulse late
====================

The first clock block made the hand-over pulse from the retimed HOP flip-flop and a chain of five
long-gate inverters. At typical it started 0.57 ns after the rising edge and lasted 1.03 ns, so the
joining DAC reached the bus 1.6 ns after the edge and the 200 mV reference threshold had under 1 ns
before the cycle-1 latch at 2.5 ns (clock block check at typical, slow_cold and fast_hot).

Cause
-----

The pulse waited for the flip-flop's clock-to-output delay and then for a chain sized by guess.

Fix
---

HOP_N is latched while CLK is low and gates the buffered clock itself, as in a clock-gating cell,
and the chain is three inverters of 0.4 um gate length. The pulse now starts 0.36 ns after the edge
(0.46 ns at slow_cold) and lasts 0.39 ns (0.47 ns), so the joining DAC and the cycle-1 reference
groups move 0.75 ns (0.93 ns) after the edge.
