Residual offset that followed the trim bench's time step
========================================================

In the second CI run on a clean clone of the sequential-majority search, the trim bench read the
lower comparator of slow_cold sample 3 at -1.823 mV at VCM and -2.225 mV at VCM - 20 mV, so
offset_trimmed missed. ``signoff sim signoff/santrimsar.toml trim --corner slow_cold --samples 3``
repeated the figure. The controller before the change, in the same run of its own tree, reached the
same code (118) and read -0.034 mV. A scratch copy of each run folder's deck with reltol=1e-4 read
-0.286 and -0.288 mV, with identical codes for both controllers, and 0.500 mV as the worst
comparator.

Cause
-----

At the bench's tolerances the latch decisions follow the time step, as the failure note on the latch
threshold describes, and the outer comparators, with about half the preamp gain of the others, are
the most exposed. The residual searches after calibration then went down a different branch: with
the previous clock's bus at +1.6 mV the lower comparator called -1.6 mV positive, and its search
ended 1.8 mV low. The new search found a different cycle-1 code for the upper comparator (106
against 104), which changed the bus levels of the clocks before, and so the time steps.

Fix
---

The trim bench runs at xtrtol=4. On the same folder it read -0.284 mV for the lower comparator
and 0.501 mV as the worst, at 459 s of CPU against about 413 s at xtrtol=7 (xtrtol=2 read
-0.088 mV at 550 s). ``signoff sim signoff/santrimsar.toml trim -j 8``, every corner with six
samples, then met offset_trimmed on all 18 runs, worst 0.501, 0.501 and 0.700 mV at typical,
slow_cold and fast_hot, at 432 to 548 s of CPU a run. The bench's time-out went from 20 to 25
minutes. Two CI runs on clean clones of the same circuits then took 423 to 505 s and 562 to 775 s
of CPU a trim run, the second on a slower state of the machine, so the time-out is now 30 minutes,
and a run stays within half of it on both.
