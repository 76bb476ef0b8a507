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
`signoff sim signoff/santrimsar.toml BENCH --corner C`, run on this tree.

| Row (specification) | Limit | Figure | Run |
|---|---|---|---|
| codes_typical, sine code error with mismatch | 1 LSB | 1.912 and 2.343 LSB (miss); 0.448 LSB without mismatch | `sim convert typical --samples 2` |
| codes_corners, sine code error | 2 LSB | 0.448 / 0.208 / 0.437 LSB | `sim convert` at typical, slow_cold, fast_hot |
| power at 50 MS/s | 7 mW | 3.505 mW | `sim convert typical` |
| decision_time at 1 mV, slow_cold | 1.8 ns | 0.679 ns at -40 C, 0.628 ns at 85 C | `sim decide slow_cold --at temp=-40,85` |
| sfdr_sampled near Nyquist | 62 dBc | 89.30 / 76.61 / 83.30 dBc | `sim sample` at typical, slow_cold, fast_hot |
| bias_startup | 2 us | 0.040 us worst of three corners | `sim startup` at typical, slow_cold, fast_hot |
| offset_trimmed | 1.5 mV | not measured in CI yet, the trim bench runs past its budget | |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | `make test` |
| flow_setup_slack, flow_hold_slack | 0 ns | +0.241 ns, +0.114 ns | `make flow` |
| flow_route_violations | 0 | 0 | `make flow` |
| controller_power (reported) | | 5.02 mW, vectorless | `make flow` |
| sndr_model, model_agreement | 48 dB, 2 dB | not built | |
| codes_64msps (stretch) | 2 LSB | run in CI only | `sim convert_fast typical` |

Other figures of the convert runs at typical, slow_cold and fast_hot: fitted full scale 1.624,
1.629 and 1.590 Vppd; settling error at the latch instants 0.061, 0.224 and 0.030 LSB; the
cycle-1 reference threshold 176.2, 180.7 and 169.6 mV at the bus. Each convert run takes 40 to 45
minutes of CPU on one thread.

Rows that are not met, and parts not yet built, are listed with their reasons and best figures in
`signoff/pending`, which CI prints.

## Blocks

| Block | File |
|---|---|
| bootstrapped switch | cells/bootstrap_switch.spice |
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
make convert     # whole converter at typical: reset, calibration, 32-sample sine; prints codes and figures
make test        # controller bench, reset test and the measurement tests
```

`make ramp` runs the 128-sample full-scale ramp at typical (about 100 CPU minutes) and writes
doc/ramp.rst and doc/ramp.png. CI (`.ci/run`)
installs what it uses, builds the controller from source, runs `make test` and then
`signoff run signoff/santrimsar.toml`.
