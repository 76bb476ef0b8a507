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

Review of the first transistor cut
----------------------------------

A second review ran the first transistor cut on records that CI did not hold: a DC staircase across
the MSB and cycle-1 transitions on the two CI mismatch samples, two further mismatch draws and a
near-Nyquist record at typical, and read the netlists. Its cases are numbered on from the plan's. A
run named "BENCH at C" is ``signoff sim signoff/santrimsar.toml BENCH --corner C`` on this tree; "six
samples" adds ``--samples 6``. A scratch deck is one that the project does not keep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 13
     - The first-bit switches shared SMPA with the sampling switches, so the first-bit comparator
       decided on its own 80 fF sample at 0.69 V common mode, about 5 mV from the held top plate.
       Inputs of -5.4 and -6.5 mV converted as positive.
     - serious
     - The first-bit switch stays closed after sampling and opens once the first-bit SR latch holds,
       through a done latch in the DAC logic. The switch has its own variant of the bootstrapped
       cell, whose bottom plate is grounded only after its gate has fallen (see the failure note on
       the first-bit switch's turn-off).
     - Difference between the first-bit input and the held top plate at the latch, A and B: sample at
       typical, slow_cold and fast_hot 0.028, 0.006 and 0.137 mV; convert in the CI run of this tree at
       typical 0.054 mV without mismatch and 0.054 and 0.038 mV on two samples. codes_typical: 0.131
       and 0.611 LSB on the two samples, met (the interleave switches' boosters on the bus side, see
       the section below).
   * - 14
     - The held top plates sat at 0.84 V and the bus at 0.80 V while round 1 trims at 0.9 V, and the
       tails had 0.10 to 0.16 V of Vds. Transitions beside +-200 and +-600 mV were misplaced by 5 to
       8 mV with mismatch.
     - serious
     - Injection kicks on the top plates at the sampling and joining edges; input pairs w=64 l=0.35
       with tails w=128 l=1; the trim bench reads each comparator at VCM and 20 mV below it.
     - Held common mode at the first-bit latch, worst distance from VCM: sample 3.6, 4.5 and 13.4 mV
       at typical, slow_cold and fast_hot; convert 3.8, 4.4 and 13.6 mV. The bus common mode at the
       backend latches reached 9.9, 2.0 and 25.0 mV from VCM in convert (CI run of this tree). Tail margin at the low-side
       source at the 200 mV threshold, 0.85 V, slow_cold: 68 mV (scratch operating point). Trim, six
       samples, in the CI run of the third cut: the backend comparators' offsets moved by at most 0.44,
       0.63 and 0.31 mV between VCM and VCM - 20 mV at typical, slow_cold and fast_hot, and the
       first-bit comparator's by up to 2.6 mV on one slow_cold sample. That figure came from the
       simulator's time step in a latch with w=2 regeneration nfets (see the failure note on the latch
       threshold and the time step). With w=4 l=0.3, in the CI run of this tree (trim at xtrtol=4, six
       samples at each corner), the first-bit and lower comparators move by at most 0.23 mV, the upper
       one by up to 0.44 mV and the middle one by up to 0.44 mV, the memory of the previous clock (see
       the failure note on the middle comparator's memory, listed). convert.transition_error_lsb:
       0.000, 0.000 and 0.448 LSB at typical, slow_cold and fast_hot, and 0.000 and 0.518 LSB on the
       two typical samples.
   * - 15
     - The outer comparators' threshold scale rode on two res_high_po_0p35 resistors of 2.45 um.
     - serious
     - Each pair is degenerated by two res_high_po_2p85 of l=10.5 um (30 um2 each, 60 um2 a pair),
       and the tails are w=128 l=1.
     - Pair transconductance ratio sigma 0.33 % (scratch Monte Carlo of the dual comparator). Trim,
       six samples, at xtrtol=4, worst threshold error of cycles 2 to 4: 0.500, 0.901 and 0.698 mV at
       typical, slow_cold and fast_hot (listed with the cycle-1 errors).
   * - 16
     - Near Nyquist without mismatch, 47.9 dB SNDR and 53 dBc SFDR; A and B sampled 18 ps apart and
       B's codes sat about 1.7 LSB off beside +-600 mV.
     - serious
     - The first-bit switches take their own enables from the DAC logic (row 13), so SMPA and SMPB
       drive the same load, and the reference C-DAC copies the bus node in kind: the middle comparator's input pair, both
       interleave switches with their own enables, and the MIM capacitance of the dummy unit and
       kicks, so its node ratio to the bus holds at every corner (0.994, 1.002 and 0.999 at typical,
       slow_cold and fast_hot in a scratch charge test). The sample bench takes its edges from the
       clock block and loads each DAC with the real first-bit comparator through its switch.
     - Scratch deck of the front end and clock block: A and B sampling edges 0.19 ps apart and held
       amplitudes within 0.02 %. convert.transition_error_lsb covers both DACs (row 14). The agree
       record is not built (listed).
   * - 17
     - With the first-bit switch open only once the latch holds, the same decision also moved the 64
       group; any overlap shares the step with the comparator.
     - serious
     - The 64 group's latch is armed only once the first-bit switch is off.
     - convert at slow_cold (0.102 LSB in the CI run of this tree) and the MSB transition samples of
       convert (row 14).
   * - 18
     - At the 200 mV threshold the low-side source sits 55 mV lower, and the zero-input check at the
       conversion common mode could not see its tail reach the knee.
     - serious
     - Held common mode restored (row 14), tail margin stated at the low-side source, and the
       cycle-1 threshold printed at VCM - 20 mV.
     - Trim, six samples, at xtrtol=4: the cycle-1 thresholds at VCM - 20 mV moved by up to 0.207,
       0.606 and 0.204 mV from their value at VCM at typical, slow_cold and fast_hot, more than the
       0.3 mV of the fix at slow_cold (listed). The held common mode stays within 14 mV of VCM at every corner (row 14).
   * - 19
     - Whole-converter runs of 31 to 35 CPU-minutes apiece and CI at 365 to 380 CPU-minutes; the first
       cut's convert took 45 CPU-minutes, 261 of 352 clocks in calibration.
     - serious
     - A 16-clock wait and a calibration-mode input CAL_FAST for the whole-converter decks, which
       gives one vote everywhere; the trim bench runs the default mode.
     - Calibration ends 216 clocks after the release of RST_N in the default mode with noiseless
       decisions and 78 with one vote (logic bench). The logic bench's vote-pattern runs reach the
       same codes in both modes.
       Seconds of one thread a run in the CI run of this tree on a clean clone, up to eight runs at a
       time: convert 1867 to 1931 at xtrtol=2 (budget 30 minutes), convert_fast 1281 (budget 30
       minutes), trim 423 to 505 at xtrtol=4 (budget 5 minutes), sample 356 to 423 (budget 3
       minutes), search 14 to 23, decide 6 to 8, startup 7 to 12; the whole CI took 4120 s. The runs
       over budget and the CI time are listed.
   * - 20
     - The reference reset at the rising edge of clock 4 left the 200 mV threshold about 1.8 ns to
       settle at slow_cold.
     - moderate
     - The reference path keeps tau under 0.28 ns at slow_cold (see row 12), and convert prints the
       drift of the reference threshold in the 2 ns after each cycle-1 latch.
     - reference_settling_lsb of convert at typical, slow_cold and fast_hot, CI run of this tree:
       0.009, 0.038 and 0.043 LSB.
   * - 21
     - The first-bit comparator's gate capacitance became part of the held sample and changes with the
       input beyond +-250 mV, about -65 dBc of third harmonic.
     - moderate
     - Output clamps and cascode keepers in every comparator, and a 16/0.5 um input pair in the
       first-bit comparator (see the failure note on the held sample).
     - sfdr_sampled: sample at typical, slow_cold and fast_hot 72.12, 75.64 and 70.25 dBc.
   * - 22
     - With 0.5 mV rms comparator noise, single decisions on bits 7 to 3 err in about 8 % of searches.
     - moderate
     - Each search ends with a test of the neighbouring code and a one-code correction, and every
       step takes a majority of votes (row 24).
     - logic bench with noisy decisions: 60 searches judged, 11 moved by the closing test, worst
       distance from the noiseless code 1 code (2 codes on one vote), 0 failures.
   * - 23
     - The controller's power was a vectorless 5.0 mW from a flow run at three corners.
     - moderate
     - The controller_power row runs at typical alone.
     - flow: 15.513 mW, still vectorless; power from the logic bench's switching activity is not built
       (listed).
   * - 24
     - Outer comparators' noise estimate 1.33 mV rms, 3.6 trim steps: single decisions left zero codes
       up to 3.5 mV off.
     - serious
     - Sequential majority on every step, searches per comparator.
     - search: worst zero code 0.794, 0.743, 0.905 mV.

Mid-scale error found while closing codes_typical
-------------------------------------------------

Without mismatch the second cut read codes 254 and 257 for inputs of -0.5 and +0.5 LSB, and the
scratch deck of the core put the final residue 0.65, 0.37 and 1.06 LSB short at typical, slow_cold
and fast_hot. The cause was the interleave switch's booster, taken from the held top plate; the
failure note on the interleave switch's booster gives the runs that traced it, and a first lead
that was wrong. The interleave switches now take their booster from the bus side.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - scratch core deck, -0.5 LSB DC input, at typical, slow_cold and fast_hot
     - final residue 0.23, 0.08 and 0.32 LSB short, against 0.65, 0.37 and 1.06 before
   * - convert at typical, slow_cold and fast_hot
     - code error 0.121, 0.132 and 0.020 LSB (0.175, 0.132 and 0.697 before); samples beside the
       MSB and cycle-1 transitions 0.000, 0.307 and 0.000 LSB (0.562, 0.429 and 0.650 before)
   * - convert at typical, two samples
     - code error 0.818 and 0.707 LSB (1.011 and 0.749 before); transition samples 0.909 and
       0.000 LSB
