Trim weights drifted over corners with mixed resistor widths
============================================================

To reduce the mismatch of the large bits, one revision of the trim load built bit 7 from
res_high_po_2p85, bit 6 from res_high_po_1p41 and bit 5 from res_high_po_0p69, with every weight
fitted at typical. The static sweep then gave a largest step of 1.12 mV at fast_hot and a step of
-0.13 mV at slow_cold, against 0.53 mV at typical (scratch run).

Cause
-----

Each width of res_high_po has its own sheet resistance, head resistance, temperature coefficient
and process spread in the kit, so segments of different widths do not scale together. A 1 %
relative shift of bit 7 alone moves the MSB transition by 1.3 LSB.

Fix
---

Every segment is res_high_po_0p35 again, and the large bits are made of several units in parallel
for area. Bit 7 uses eight units of about 21 um2 each, for an estimated mismatch of 0.27 %, or
0.35 LSB at the MSB transition. Six mismatch samples at fast_hot give
largest steps of 0.52 to 0.63 mV and no reversed step (scratch run), so the 0.6 mV
step is still exceeded by a few hundredths of a millivolt in some samples.
