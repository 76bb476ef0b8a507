Sample bench limited by its own step control
============================================

At reltol=1e-3 and the default truncation tolerance, the 16-sample bench read 66.1 dBc at typical
where a run at reltol=1e-4 read 70.6 dBc. The held values of the two runs differed by 1.1 mV rms and
1.7 mV at most, about 3 mV of it common mode, and the whole difference arose while the sampling switch
turned off.

Cause
-----

The bootstrapped gate falls in about 100 ps, and at trtol=7 the step control lets the charge left on
the top plates err by a few femtocoulombs, unevenly over the input range.

Fix
---

The bench runs with trtol=2, which stays within 0.08 mV rms of reltol=1e-4 at no measurable cost in
time. Forcing time points every 5 or 10 ps across each sampling edge left 0.74 and 0.31 mV rms, and
bypass=1 added about 0.05 mV, so neither is used. The bench also takes 16 samples instead of 64 and
holds the later cycle pointers and the reference and trim selects low, so a run takes about
2 CPU-minutes instead of 12 to 13.
