Comparator decisions missed setup at the slow corner
=====================================================

The flow bench (``make flow``) times the controller at the slow library corner
(``ss_n40C_1v60``) and the fast one (``ff_n40C_1v95``) with a 5 % derate. The four decision inputs
(``in[2]`` to ``in[5]``) are constrained to arrive 4.3 ns after the rising edge, which is the
falling edge plus the 1.8 ns decision time limit of the specification. On the first RTL the
clock tree report of the flow (``4_cts_final.rpt``) gave a worst setup slack of -2.37 ns at the
slow corner, from ``q_lo`` to ``cal_range``. Every other decision path failed as well, into the
trim codes, the vote counters and the conversion words.

Cause
-----

Each decision passed through the vote count (a four-bit add and compare), the bit placement of
the trim search and the code limit test before it reached a register, and ``q_lo``, ``q_mid`` and
``q_hi`` went through the thermometer decode into the words. That is five to eight gate levels. At
the slow corner one gate takes 0.2 to 0.8 ns, and after the decision arrives only 0.7 ns plus the
clock insertion delay (about 0.8 ns) remain, less the input buffer and the register setup time.

Fix
---

The RTL was restructured without a change at its ports:

- Every register fed by a decision has its next state computed for both values of that decision,
  from registers only. The decision then selects between the two in ``santrimsar_late_select``,
  which keeps its own hierarchy in synthesis, so the decision is one gate level from the
  register.
- The conversion words hold the three raw decisions of each cycle and decode them when the word
  is captured. The decisions of the last cycle are decoded after their register, on the way to
  ``dout``.
- ``flow/config.mk`` bars the standard-cell multiplexers. A ``mux2`` takes about 0.8 ns from any
  input at the slow corner, against 0.3 ns for two nand levels.

The logic bench and the reset test pass (``make logic``). A Yosys equivalence proof against the
earlier RTL covers every register and output except ``dout[8:2]``, whose word registers were
re-encoded. An Icarus Verilog comparison of all 81 outputs, clock by clock, against the earlier
RTL over 24 calibrations with random and constant decisions found no difference. The
co-simulation deck of the controller in ngspice reports the same times as before (calibration
done at 1326.63 ns, first valid output at 1371.63 ns, no failures).

The decision paths remain the critical ones. With the decisions timed from the falling edge of CLK
and the final constraints of ``flow/constraint.sdc``, the flow bench (``make flow``) gives a worst
setup slack of +0.23 ns at the slow corner and +0.30 ns on the decision inputs.
