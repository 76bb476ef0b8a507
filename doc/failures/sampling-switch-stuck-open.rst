Sampling switch stuck open at slow_cold
=======================================

A scratch run of the front end at slow_cold with 0.75 V differential DC input held the P-side
sampling switch of DAC A, at 1.275 V input, open for a whole tracking phase: its boosted gate stayed
at 0.29 V and the top plate at 0.18 V. A single switch at slow_cold stayed open at 1.35 V input with
a 0.4 ns enable edge and worked with a 0.1 ns edge.

Cause
-----

At turn-on MYL1 must pull Y down against MYH, whose gate is on G and source on CT. While a slow
enable rises, CB follows IN through MIN3, so the gate drive of MYL1 shrinks as IN nears VDD while
MYH keeps its full drive. Above about 1.3 V at slow_cold MYH wins, MTOP never opens and MPC returns
the boost charge to VDD. In the core the enable comes from a flip-flop that also drives the DAC
logic's clears and takes about 0.3 ns to rise at slow_cold.

Fix
---

MYL1 is 2 um wide. The switch turns on with 0.1 and 0.4 ns edges at every input from 0.4 to 1.35 V
at slow_cold, with 1.39 to 1.45 V of boost (1.22 to 1.41 V before). A longer MYH worked too but
doubled the supply charge per cycle, because MTOP then opened late at turn-off. The twelve switches
draw 0.119 mW at typical.
