Reference offset from the replica switches and the hand-over
============================================================

The reference C-DAC's thresholds in cycles 2 to 4 carried an offset with mismatch that differed
between the conversions of DAC A and DAC B. A scratch deck of the reference path (the clock block,
the reference C-DAC, the comparator bank, the bias, the bus reset and both interleave switches onto
top plates held at VCM, with the conversion schedule from sources, 130 ns) read each cycle's
threshold at its latch against the cycle-1 threshold scaled by the unit ratio. With four mismatch
samples it gave offsets up to 1.68 mV at typical (0.6 to 0.7 mV sigma), against 0.06 to 0.14 mV
without mismatch.

Cause
-----

Two things set the offset, one behind the other.

The replicas of the interleave switches turned on as the hand-over pulse ended, after the top plates
had been released. Each replica's booster draws charge from the plate, about 40 mV of common mode,
and the two sides differ by a few percent with mismatch. Turning the replica on inside the pulse
left 0.2 mV sigma, because the bootstrapped reset switches are fully on for only about 0.2 ns of the
pulse, and moving the turn-on into the clock before the pulse left 0.2 to 0.25 mV sigma at slow_cold
and fast_hot (worst 0.39 mV).

With the turn-on moved away, the rest came from the release itself. At slow_cold the offset, 0.5 to
1.4 mV on one draw, appeared while the reset switches were still fully on, as the bus reset ended
and the joining DAC's switches disturbed the bus by about 100 mV of common mode. That disturbance
reaches the reference plates through the outer comparators, whose bus and reference pairs share
their drains, and the reset switches opened with it on the plates. With both replicas held off it
fell to 0.09 mV, and with one replica on it followed which replica was on, so the replica that the
joining DAC turns on takes part in the coupling.

Fix
---

The reference C-DAC is no longer reset by the hand-over pulse in conversion. The clock block resets it
in a window in the second half of the last clock of each conversion, from five to twelve slow gates
after the latch clock, while the bus and the comparators are still, and latches the replica enables
of the next conversion inside that window. The cycle selects are released two gates after the reset
falls. In the threshold rounds of the calibration, where the bus is tied to the reference, the
hand-over pulse still resets it. The same scratch deck then gave offsets of at most 0.081, 0.088
and 0.065 mV at typical, slow_cold and fast_hot with four samples (sigma 0.02 to 0.05 mV), both
DACs, and the cycle-1 groups start to move about 0.8 ns earlier at slow_cold.

The convert bench prints each DAC's reference offset (``reference_offset_a_mv`` and
``reference_offset_b_mv``), and the trim bench drives the replicas and the reset window with the
core's sequence.
