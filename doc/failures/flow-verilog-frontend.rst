Controller rejected by the flow's Verilog reader
================================================

The first run of the flow bench (``make flow``) stopped in synthesis with a syntax error at the
``return`` of the trim search helper ``settle_bit`` in ``rtl/santrimsar_ctrl.sv``.

Cause
-----

OpenROAD-flow-scripts reads the design with Yosys's own Verilog front end by default. That reader
covers only part of SystemVerilog and does not accept the controller's automatic functions, which
Verilator and Icarus Verilog compile without a warning.

Fix
---

``flow/config.mk`` sets ``SYNTH_HDL_FRONTEND = slang``, so synthesis reads the controller with the
slang front end built into Yosys. The RTL was left as it was for this failure.
