# SANTRIMSAR

SANTRIMSAR is a 9-bit, 50 MS/s differential SAR ADC hard macro for SKY130 (sky130A, 1.8 V devices).
Two top-plate sampled C-DACs take turns: while one tracks the input and has its MSB resolved by a
first-bit comparator, the other is on the backend bus, where three comparators resolve the remaining
eight bits in four 2-bit cycles of one 5 ns clock each (DAC-interleaved (2+1)-bit conversion). The
outer two backend comparators add a second input pair fed by a small reference C-DAC that sets the
thresholds at a quarter of each cycle's range. A SystemVerilog controller sequences the phases and
trims the offsets of all four comparators at start-up by a binary search on majority decisions.

The full scale is 1.6 Vppd about VCM = 0.9 V (1 LSB = 3.125 mV). The supply is 1.7 to 1.9 V over
-40 to 85 C, and the bench supplies a 200 MHz clock, VREFP, VREFN and VCM.

```
 INP,INN --+--[bootstrap A]--[C-DAC A]--+--[bootstrap]-- first-bit comparator ---------------+
           |                            +--[bootstrap]--+                                     |
           +--[bootstrap B]--[C-DAC B]--+--[bootstrap]--+-- bus (reset to VCM) -- lo, mid, hi --+
                                 ^                     ref C-DAC ------------------^          |
                                 +-- DAC logic (group latches) <-- decisions <-----------------+--> controller --> DOUT[8:0]
 CLK --> clock block (buffer, retiming flip-flops, pulses)        bias (constant gm) --> comparator tails
```

## Results

Every figure below is from a transistor schematic with junction areas and estimated wire loads
(no layout has been drawn yet). Each names the run that made it. `sim BENCH C` stands for
`signoff sim signoff/santrimsar.toml BENCH --corner C`; "six samples" and "two samples" add
`--samples 6` or `--samples 2`. The figures are those of the CI run of this tree on a clean clone,
whose `signoff run` runs each of these benches at the corners named.

| Row (specification) | Limit | Figure | Run |
|---|---|---|---|
| codes_typical, sine code error with mismatch | 1 LSB | 0.131 and 0.611 LSB | `sim convert typical`, two samples |
| codes_corners, sine code error | 2 LSB | 0.098 / 0.102 / 0.133 LSB | `sim convert` at typical, slow_cold, fast_hot |
| power at 50 MS/s | 7 mW | 4.419 mW | `sim convert typical` |
| offset_trimmed, worst comparator at VCM and VCM - 20 mV | 1.5 mV | 0.501 / 0.501 / 0.700 mV | `sim trim` at typical, slow_cold, fast_hot, six samples |
| search_offset, residual offset of the zero codes after noisy searches, 100 drawn offset sets, behavioural comparators | 1.5 mV | 0.794 / 0.743 / 0.905 mV | `sim search` at typical, slow_cold, fast_hot |
| search_cycle1 (reported), the cycle-1 codes of the same searches | | 0.826 / 0.787 / 1.080 mV | the same runs |
| offset_untrimmed (reported) | | 13.21 / 13.36 / 14.78 mV, worst of six samples | the same runs |
| decision_time at 1 mV, slow_cold | 1.8 ns | 0.800 ns at -40 C, 0.719 ns at 85 C | `sim decide slow_cold --at temp=-40,85` |
| sfdr_sampled near Nyquist | 62 dBc | 71.96 / 72.85 / 69.74 dBc | `sim sample` at typical, slow_cold, fast_hot |
| bias_startup | 2 us | 0.454 / 0.571 / 0.383 us | `sim startup` at typical, slow_cold, fast_hot |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | `make test` |
| flow_setup_slack, flow_hold_slack | 0 ns | +0.097 ns, +0.127 ns | `make flow` |
| flow_route_violations | 0 | 0 | `make flow` |
| controller_power (reported) | | 15.513 mW, vectorless | `make flow` |
| sndr_model, model_agreement | 48 dB, 2 dB | not built; 45.2 dB on transistors at typical with mismatch, 32 near-Nyquist codes (listed) | scratch copy of `sim convert typical`, two samples, see `signoff/pending` |
| codes_64msps (stretch) | 2 LSB | 0.171 LSB | `sim convert_fast typical` |

Other figures of the convert runs at typical, slow_cold and fast_hot: fitted full scale 1.600, 1.622
and 1.574 Vppd; worst error of the samples beside the MSB and cycle-1 transitions 0.000, 0.000 and
0.448 LSB (0.000 and 0.518 LSB on the two typical mismatch samples); settling error at the latch
instants 0.251, 0.422 and 0.396 LSB; cycle-1 reference threshold 145.2, 154.8 and 134.0 mV at the
bus; held common mode at the first-bit latch at most 3.8, 4.4 and 13.6 mV and bus common mode at the
backend latches at most 9.9, 2.0 and 25.0 mV from VCM; first-bit input against the held top plate
0.054, 0.022 and 0.145 mV. In that CI run a convert run took 1867 to 1931 s of one thread, with up to
eight runs sharing the machine, and the whole CI 4120 s, more than the 45 minutes that it must stay
under (listed).

The search bench puts each comparator's noise into the trim search, which the noiseless transients
cannot. It takes the noise (an estimate from .noise of the comparator bank at the calibration
operating point, 0.815 / 0.787 / 1.327 mV rms for the first-bit, middle and outer comparators at
typical) and the trim step from a run of the bank at the corner, and runs 100 controllers in Icarus
around behavioural comparators. Calibration then takes 216 clocks with noiseless decisions and
405 to 409 on average with the noise estimates.

Rows that are not met, and parts not yet built, are listed with their reasons and best figures in
`signoff/pending`, which CI prints.

## Blocks

| Block | File |
|---|---|
| bootstrapped switch, and its first-bit variant that grounds the boost plate late | cells/bootstrap_switch.spice |
| C-DAC with boosted VCM switches | cells/cdac.spice |
| DAC logic (decode and group latches) | cells/dac_logic.spice |
| reference C-DAC | cells/ref_cdac.spice |
| comparator, dual comparator | cells/comparator.spice, cells/comparator_dual.spice |
| trim load | cells/trim_load.spice |
| comparator bank | cells/comparator_bank.spice |
| bias | cells/bias.spice |
| clock block | cells/clock_phases.spice |
| analog core | cells/santrimsar_core.spice |
| controller | rtl/santrimsar_ctrl.sv |

The datasheet is doc/datasheet.rst. doc/design_review.rst keeps the review of the plan and the runs
that cover each finding, and doc/failures/ holds a note for each design failure met so far.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog, Python 3.11
with NumPy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. `signoff run signoff/santrimsar.toml` judges every row of the specification. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The OpenROAD flow scripts in `$FLOW_HOME` place and route the controller.

The controller runs inside ngspice through d_cosim. The stock Verilator shim of ngspice passes at
most 64 bits a port, so the project builds its own shim (rtl/cosim/verilator_shim.cpp) for the
81-bit output vector.

## Use

On a fresh machine, from the project's root:

```
python3 -m pip install -e '.[test]'
make convert     # whole converter at typical: reset, one-vote calibration, 16-sample sine and 12 samples beside
                 # the MSB and cycle-1 transitions; prints codes and figures
make test        # controller bench, reset test and the measurement tests
```

`make ramp` runs the 128-sample full-scale ramp at typical (an estimated 250 CPU minutes) and writes
doc/ramp.rst and doc/ramp.png.

`make crossings` runs the shortest testbench of each block once at each corner of benches/crossings.toml,
the crossings of the supply, temperature and process ranges that the sign-off corners leave out, and
writes doc/crossings.rst. It runs `JOBS` simulations at a time (2 unless set), and `BENCHES` narrows it
to some of decide, sample, trim, startup and convert. A convert run costs 30 to 45 CPU minutes, the
others at most 5. The target fails where a block failed or missed a row at a crossing.

CI (`.ci/run`) installs what it uses, builds the controller from source, runs `make test` and then
`signoff run signoff/santrimsar.toml`.
