Trim bench cut off by a longer calibration
==========================================

With the sequential majorities of the trim search (see "Trim search misled by comparator noise")
the trim bench first ran for a fixed 1870 ns, enough for the 216 clocks of a calibration whose every
step ends on its first six votes. In the CI run on a clean clone, 10 of the 18 mismatch runs then
ended before the stimulus had made its searches after calibration, and their posts failed with
"the stimulus never ran this search". CAL_DONE rose between 1308 and 1652 ns, up to 69 clocks
later than in a run whose decisions all repeat.

Cause
-----

The transient is noiseless, but near a threshold the transistor comparators' decisions do not
repeat. In round 2 of the fast_hot run of sample 3 the upper comparator gave
``0001100110001100...`` on one trim code, a pattern of four to five clocks, so that step ran on
towards 31 votes. The source of the pattern, some clocked disturbance of a few microvolts or a
latch's memory of its last decision, has not been traced. Comparator noise of about a millivolt
swamps it in silicon.

Fix
---

The stimulus raises a flag two clocks after its last decision, and the deck stops there, with
3200 ns as its end, so a calibration up to about 260 clocks longer than the shortest still leaves
room for every search. ``codes.txt`` is written on the simulator's own time points, because
interpolating a stopped run onto a fixed grid fills its end with values that were never
simulated.
