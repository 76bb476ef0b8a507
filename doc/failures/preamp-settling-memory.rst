Middle comparator remembers the previous clock
==============================================

The trim bench at slow_cold
(``signoff sim signoff/santrimsar.toml trim --corner slow_cold --samples 6``) moved the middle
comparator's residual offset by -0.16 to +0.63 mV between VCM and VCM - 20 mV, positive on five of
six samples. The trim bench with reltol=1e-4 on sample 2 still moved it by 0.60 mV. A scratch copy
of the trim deck (controller replaced by fixed sources, reltol=1e-4, one mismatch draw) read the
middle comparator with each test clock preceded by one clock at +156 mV or at -156 mV on the bus.
After +156 mV the threshold was -0.5 mV, after -156 mV it was +0.3 mV, and both were the same at VCM
and at VCM - 20 mV. The preamp output at the latch instant differed by 2.5 mV between the two cases,
1.0 mV at the input. In the trim stimulus the search at VCM follows the upper comparator's cycle-1
search at VCM - 20 mV (bus near +160 mV) and the search at VCM - 20 mV follows the lower one's (near
-158 mV), so the bench reads this memory as a common-mode shift.

Cause
-----

The bus settles about 1.25 ns before the latch, and the preamp output does not settle in that time.
In a scratch step test of the preamp alone at slow_cold, a 10 mV input step left 0.13 mV of the
25 mV output step after 1 ns, and a 156 mV step left 0.81 mV after 1.25 ns. The tail, about 250 ps,
comes from the clamp diodes (lvt pfets, w=8 l=0.35). Without them the 10 mV step left 0.03 mV, and
the differential gain stays at 2.53 up to 1 GHz, where with them it falls from 2.53 at DC to 2.44 at
300 MHz.

Smaller clamps shorten the tail. With w=4 l=0.35 the memory in the scratch deck fell from 1.0 to
0.17 mV (0.51 mV with w=6). With every comparator so clamped, the first-bit comparator's loaded
output at full-scale input dropped from 0.94 to 0.89 V at fast_hot against a pair drain at 0.82 V,
and the sample bench read 67.95 and 70.89 dBc at fast_hot and typical instead of 69.95 and 72.39 dBc
(scratch runs).

Fix
---

None yet. The first-bit comparator needs its clamps for the held sample, and the outer comparators
for residues far from their thresholds, so a smaller clamp for the middle comparator alone must be
weighed against the bus comparators' input capacitance in the convert bench. In conversion the same
error follows every bus step.
