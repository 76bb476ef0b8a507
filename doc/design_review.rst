Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
failing cases through it by calculation. The plan was then fixed. A second reading of the plan added
cases 10 to 12. The table keeps each failing case, its severity, the fix, and the run that covers it
with its result. A run named "BENCH at C" is ``signoff sim signoff/santrimsar.toml BENCH --corner C``
on the first-cut schematic circuits, with the figures that it printed. The same benches run in CI
under ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - Slow_cold, cycle 1. Controller flip-flops, clock insertion and an output buffer place the DAC
       controls 1.8 to 2.1 ns after the edge, leaving 0.3 to 0.7 ns to settle a 128 LSB step that
       needs about 1.8 ns.
     - serious
     - Decisions move the groups through local transistor logic. Every analog edge is retimed from CLK
       in the clock block, and the controller provides each control one clock early.
     - convert at slow_cold: codes within 0.208 LSB after the fit, settling error 0.224 LSB at the latch instants.
   * - 2
     - Typical with mismatch, cycle 1 of the outer comparators. Pairs steered 91% at the 200 mV
       threshold leave 2.4 to 2.6 times their offsets after a zero-input trim, and one-sided reference
       switching lifts the reference common mode by 100 mV.
     - serious
     - Split-tail degenerated pairs linear to 250 mV in every comparator, differential switching for the
       200 and 50 mV thresholds, and a cycle-1 trim code searched at that threshold.
     - codes_typical with two mismatch samples: 1.912 and 2.343 LSB, unmet and listed in signoff/pending.
       The trim bench, which prints the cycle-1 threshold error, is not in CI yet (listed).
   * - 3
     - Every conversion. The unit group left at VREFP by cycle 4 and a reference reset from the same
       edge as the new groups give thresholds one unit low or erase the 200 mV threshold.
     - serious
     - A retimed reset pulse forces every reference plate to VCM while it lasts, and the groups of the
       cycle move only when it ends.
     - convert at typical: reference top-plate differences of 176.2, 44.07, 10.96 and 2.68 mV at the four
       latch edges (64 : 16.0 : 3.98 : 0.97 units), threshold error 0.032 LSB. The first two conversions
       after calibration were one unit low, so they now give no code (see the failure note on the first
       codes after calibration).
   * - 4
     - Slow_cold. VCM switches with plain gates sit in weak inversion while the 64 group needs under
       0.6 kohm.
     - serious
     - VCM switch gates boosted to VCM + VDD by a capacitive booster, with no oxide above VDD.
     - convert at slow_cold: 0.208 LSB. The VCM switch pfet is now an lvt device on a VCM well, because
       the plain one measured 736 kohm at slow_cold.
   * - 5
     - A 128 LSB step with tau = 0.25 ns in 1.4 ns leaves 0.47 LSB, and 1.4 LSB at slow_cold with
       capacitors high.
     - moderate
     - The window is 2.9 ns, and the whole path must reach tau at most 0.4 ns at slow_cold.
     - settling error printed by convert: 0.061, 0.224 and 0.030 LSB at typical, slow_cold and fast_hot.
   * - 6
     - A 6-bit trim with a 0.6 mV step spans 11 mV at slow_cold against an untrimmed sigma of 5.5 to
       8.9 mV, and 7.5 ohm series segments are below any res_high_po head resistance.
     - moderate
     - 8-bit offset-binary trim by parallel res_high_po conductances. CAL_RANGE flags a search that ends
       at a code limit.
     - Scratch runs of the trim load gave steps of 0.52 to 0.63 mV and a 53 mV range at slow_cold (see
       the notes on trim width tracking and latch offset). The trim bench and the offset statistics
       make target are not in CI yet (listed).
   * - 7
     - A convert run of 390 clocks takes 12 to 25 minutes, and a fault on a convert row adds 36 to 75
       CPU-minutes.
     - moderate
     - CPU budgets for each bench, a 32-sample sine in convert, the ramp as a make target, and faults on
       short benches.
     - Each convert run takes 40 to 45 CPU minutes, so the sine was shortened to 16 samples and the budget
       is still missed (listed in signoff/pending). The ramp is a make target.
   * - 8
     - Slow supply ramp. Releasing RST_N at the end of the ramp starts the search on a partial bias
       with inputs shorted near 0 V, and DVALID rises on a DAC that never sampled.
     - moderate
     - Shorts to VCM, a synchronised reset, a 64-clock wait, RST_N held low until the bias has settled,
       and DVALID low until the first code after calibration.
     - startup at slow_cold with the 10 us ramp: settled at its end, and within 0.040 us after the fast
       ramp at every corner. The logic bench checks DVALID after reset (0 failures).
   * - 9
     - The input is held on the DAC side while references set for the whole attenuation give 1.75 Vppd,
       and the bus carries the last residue into the next conversion with a weight of 0.08.
     - moderate
     - VREFP - VREFN = 0.8 V x (1 + Cp,A / C), and the bus is shorted to VCM at every hand-over.
     - convert prints the fitted full scale: 1.624, 1.629 and 1.590 Vppd at typical, slow_cold and
       fast_hot. The bus-memory make target is not built yet (listed).
   * - 10
     - The previous conversion's decisions, still held in the SR latches at the first clock of a
       conversion, open the new conversion's group latches, and the cycle pointer cannot also time the
       cycle-1 trim code.
     - serious
     - The DAC logic takes the dual-rail outputs of the StrongARM latches, which are reset while LCK
       is low, and a group latch sets only while LCK and its cycle pointer are high. The majority
       needs two agreeing comparators and the parity all three. The trim codes are selected by TSEL,
       a separate pointer retimed on the rising edge.
     - convert at typical, slow_cold and fast_hot: 0.448, 0.208 and 0.437 LSB. With two mismatch
       samples at typical, 1.912 and 2.343 LSB (listed as unmet in signoff/pending).
   * - 11
     - Megaohm trim segments settle in 20 to 90 ns and cannot follow a code change made every frame.
     - serious
     - The low trim bits switch kilohm segments across a small tap near the VDD end of each preamp
       load.
     - Not measured yet. The cycle-1 threshold with the codes alternating as in conversion waits for the
       trim bench (listed).
   * - 12
     - The first reference threshold has about 1.5 ns to settle after the reset pulse, not 2.9 ns.
     - serious
     - The reference C-DAC, its drivers and the reference path are budgeted at tau at most 0.23 ns at
       slow_cold, and the hand-over pulse starts 0.36 ns after the edge (0.46 ns at slow_cold).
     - A scratch deck of the clock block, reference C-DAC, comparator bank and bias at slow_cold, with
       the 5 ohm sources and the 40 pF decoupling, settled the 64 LSB threshold to 0.1 LSB 1.29 ns after
       the pulse, an equivalent tau of 0.200 ns, and to 0.022 LSB at the latch. Sine samples beside
       the cycle-1 transitions are not added yet (listed).

Checked and found to close: power (about 3.3 mW), kT/C noise (0.10 mV rms), DAC unit mismatch
(0.03 LSB), tracking bandwidth (43 ps), and the interleave spurs (-76 dBc for 2 ps of skew, -72 dBc for
0.05% of gain mismatch).
