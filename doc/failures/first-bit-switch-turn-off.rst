First-bit switch dragging its floating side at turn-off
=======================================================

In a deck of the first 832 ns of the convert run at typical, with one mismatch draw and more nodes
saved, the first-bit nodes fell by 200 to 400 mV in common mode while the first-bit switch opened, and by up to
40 mV differentially on DAC B. The held top plate moved with them by a few millivolts before the
switch was fully off.

Cause
-----

The first-bit switch was the sampling switch's bootstrapped cell. At turn-off that cell grounds the
boost capacitor's bottom plate at the same edge as it pulls the gate down, and while the gate is
still high MIN2 connects the bottom plate to IN. On a sampling switch IN is the driven input, so the
pulse does no harm. On the first-bit switch IN is the comparator's side, about 80 fF that floats
once the switch opens, and OUT is the held top plate: the falling plate dragged IN down, and the
closing switch passed part of it to the top plate. How much depended on the race between the two
edges, on mismatch and on the comparator's state, and the step control of the deck could not follow
it (see the note on the step control of the converter decks).

Fix
---

The first-bit switches use bootstrap_switch_hold, the same cell with the bottom plate grounded
through a second device whose gate is the enable delayed by two l=0.5 um inverters, about 0.2 ns at
typical, after the gate has fallen below 1 V; the first device still opens at once when the switch
turns on. In a scratch deck of one switch between 80 fF and 700 fF, turn-off moved the held side by
-16.0 mV instead of -17.3 mV at typical, and over six mismatch draws the difference between two
switches stayed within 0.27 mV with either cell. Against xtrtol=1, the first 832 ns of the convert
deck at xtrtol=2 held the top plates after the MSB step within 0.53 mV rms (1.03 mV at most) with
the new cell, and 0.78 mV rms (1.57 mV) with the old one. The convert run at typical without
mismatch read 0.175 LSB against 0.356 LSB, with the bus common mode at 8.8 mV instead of 11.1 mV.
The sampling switches keep the old cell, because their turn-off charge is cancelled by the kicks
sized for it.
