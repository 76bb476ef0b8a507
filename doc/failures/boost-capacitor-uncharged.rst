Boosted gates undefined before the first off phase
==================================================

The first C-DAC settling bench held its sampling switches and every VCM booster enabled from time
zero. The operating point then left each boosted gate near 0.46 V instead of VCM + VDD, the top
plates sat at 0.23 V, and the 64 group appeared to settle with a time constant of 2 ns because the
top plate was below ground and the switch junctions conducted.

Cause
-----

A bootstrap capacitor is charged to VDD only while its switch is off. With the enable high from the
start, the operating point has no defined charge on the capacitor, so the gate node takes whatever
value the solver finds.

Fix
---

Every bench starts with its switch enables low and sets every C-DAC group for the first 0.5 to 2 ns,
so each capacitor sees one off phase before it is used. In the converter every group moves once per
conversion, which refreshes each VCM booster every frame. The core must still give each booster one
off phase after power-up before the first sample counts.
