First codes after calibration with low thresholds
=================================================

In the first convert run at typical with the corrected latch clock, the reference top-plate
difference at the backend latch edges was 123, -9, -42 and -51 mV in the conversion that ended
with calibration, 172.5, 40.3, 7.2 and -1.1 mV in the first reported conversion, and 176.2, 44.1,
11.0 and 2.7 mV from the third conversion on. The first reported code was therefore converted with
every threshold about one unit low, the signature of a reference C-DAC that was not reset.

Cause
-----

The threshold rounds of the calibration leave a large charge on the reference top plates. The
reset pulse of each conversion removes about 93% of the error that it finds, which is ample for the
small remainder of the previous conversion but takes two conversions after calibration. The
boosters of the C-DAC's VCM switches are also uncharged until each group has moved once.

Fix
---

The controller converts once with each DAC after CAL_DONE and reports no code for those two
conversions. The first DVALID comes 17 clocks after CAL_DONE instead of 9. The logic bench expects
the two settling samples.
