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

RESULTS_TABLE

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

`make ramp` runs the 128-sample full-scale ramp at typical and writes doc/ramp.rst. CI (`.ci/run`)
installs what it uses, builds the controller from source, runs `make test` and then
`signoff run signoff/santrimsar.toml`.
