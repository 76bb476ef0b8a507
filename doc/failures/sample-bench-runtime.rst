Sampling bench over its CPU budget
==================================

The first sample bench converted a fixed code on each DAC between samples, reset the backend bus at
every hand-over and ran with a 20 ps maximum step and reltol=1e-4. It did not finish within 10
minutes at typical, and without the step limit it still took 450 s of CPU against a budget of 3
minutes.

Cause
-----

Each C-DAC group had a bootstrapped VCM switch on either side, so the two C-DACs held about 730
transistors, more than the twelve switches of the front ends. The step limit alone set about 66000
time points.

Fix
---

One VCM booster now serves both sides of a group, and the logic's own output buffers drive the VREFN
nfets, which removes about 300 transistors. The bench leaves the step to the truncation error, uses
KLU, holds every group at VCM after a 2 ns start-up pulse and keeps the interleave switches open.
Tracking lasts about 90 time constants, so the conversions between samples leave no trace, and with
the earlier cells both versions of the bench read 75 dBc at typical. With reltol=2e-4 the typical
run takes 173 s of CPU on a loaded machine and reads 89.7 dBc, against 98.5
dBc at reltol=1e-4 (220 s), so the numerical floor is near 90 dBc.
