Latch threshold followed the simulator's time step
==================================================

The trim bench at slow_cold
(``signoff sim signoff/santrimsar.toml trim --corner slow_cold --samples 6``) read the first-bit
comparator of mismatch sample 2 at 0.100 mV at VCM and -2.500 mV at VCM - 20 mV, so offset_trimmed
missed. On the other samples the first-bit comparator moved by 0 to -0.6 mV between the two searches
and the backend comparators by up to 0.63 mV.

A scratch copy of the same deck, run with the same simulator settings so that it drew the same
mismatch, replaced the controller by fixed sources at the codes of that run (first-bit code 134) and
held the first-bit inputs at fixed values in 0.1 mV steps. With reltol=1e-4 the threshold was
-0.35 mV at VCM and at VCM - 20 mV alike. The preamp had a gain of 2.29 and read -9.3 mV at zero
input, so the trim had set it to cancel a latch offset of about -10.1 mV at the latch input. At the
bench's own tolerances the same deck decided out of order between -1.6 and -2.5 mV. The trim bench
itself with reltol=1e-4 found the same code and read -0.3 mV at both common modes, and moved the
outer comparators by 0.0 and 0.22 mV and the middle one by 0.60 mV (see the failure note on the
middle comparator's memory). Nothing in the first-bit comparator moved with the common mode.

Cause
-----

With the regeneration nfets at w=2 l=0.15 the decision depended on the time step, and the error grew
with the latch's own offset. The trim bench takes steps of 27 to 35 ps through a decision
(trapezoidal rule, xtrtol=7, default reltol), and on sample 2 its decisions missed by up to 2.2 mV
at the input, about half of the latch offset after the preamp gain. The trim cancels that offset at
the preamp, but the simulator's share of it changed from clock to clock, and the trim search and the
two residual searches run at different clocks, so each found its own threshold. The outer
comparators are exposed in the same way, and more, since their halved load gives each pair about
half the gain.

The latch alone, driven through 2 kohm and 30 fF from ideal sources at slow_cold, was run on
mismatch draws with 2 ps steps and with the step held at 30 ps under a loose tolerance. The two
thresholds at the latch input differed by up to 0.5 mV on six draws with the signoff settings, and
by -2.0 to +2.4 mV on six draws with ngspice's default compatibility mode, which draws the kit's
mismatch differently. Regeneration nfets of w=2 l=0.3 deviated as much as the original ones, while
w=4 l=0.15 and w=4 l=0.3 stayed within the 0.25 mV steps of the test, so the width of the
cross-coupled pair against the w=8 input pair matters, not its mismatch.

A first-bit preamp with a gain of 5.3 at slow_cold (22/0.35 um pair, degeneration of l=1.5 um) still
left a first-bit shift of 1.0 mV on one of two draws tried, and the upper comparator, left as it
was, moved by up to 2.4 mV on other draws at the bench's tolerances but not at all with reltol=1e-4
(scratch runs of the trim deck in the default compatibility mode). The preamps are therefore
unchanged.

Fix
---

XM3 and XM4 are w=4 l=0.3 in both comparator cells. In the latch alone the thresholds at 30 ps and
at 2 ps steps then agree within the 0.25 mV resolution on all six draws in either mode.

The trim bench with six samples a corner
(``signoff sim signoff/santrimsar.toml trim --corner C --samples 6``) now reads every residual
offset at VCM and at VCM - 20 mV within 0.533, 0.693 and 0.577 mV at typical, slow_cold and
fast_hot. The first-bit comparator moves by -0.2 to +0.4 mV between the two common modes, the outer
comparators by at most 0.40 mV, and the middle one by up to 0.42 mV from its memory. The decision
time at 1 mV grows from 0.643 to 0.800 ns at -40 C and from 0.622 to 0.719 ns at 85 C
(``signoff sim signoff/santrimsar.toml decide --corner slow_cold --at temp=-40,85``), and the
sampled SFDR reads 72.39, 77.72 and 69.95 dBc against 72.12, 75.64 and 70.25 dBc before
(``signoff sim signoff/santrimsar.toml sample --corner C``). The larger regeneration pair adds about
4 uA to each comparator's supply current at slow_cold and -40 C (scratch run of the decide deck).

Note that the trim bench still runs at its own tolerances, so a latch change that weakens the
regeneration again should be checked with the latch alone at 2 ps and at 30 ps steps.
