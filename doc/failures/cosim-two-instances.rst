Two Verilated libraries in one deck
===================================

The co-simulation deck of the controller (``make cosim``) first held two d_cosim instances of
``build/rtl/santrimsar_ctrl.so``, one with CAL_FAST low and one with it high. ngspice printed
"Warning: Duplicate value 1 in cm_irreversible() for instance afast." and stopped with a
segmentation fault before the first time point. A first trim bench with the controller and a
separate stimulus library, each built by vlnggen, stopped the same way, and either library alone
ran.

Cause
-----

Not traced to the line. Every library that vlnggen builds names its model class ``Vlng`` and
carries its own copy of the Verilator runtime, so two libraries in one process export the same
symbols, and the second instance can reach the first one's code.

Fix
---

The co-simulation deck runs one controller and resets it again at 900 ns with CAL_FAST high, so
both modes calibrate in one transient. It reports calibration done at 756.61 ns and 1296.63 ns
(146.99 and 74.994 clocks after each release) and no failures. The trim bench builds the
controller and its stimulus into one library (``benches/trim_stimulus.sv``, top module
``trim_bench``) with one d_cosim instance. The whole-converter decks hold one controller.
