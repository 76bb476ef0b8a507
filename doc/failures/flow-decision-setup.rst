Decisions missed setup once the latch clock was counted
=======================================================

The decision ports of the flow bench (``make flow``) are constrained from the latch clock plus
the 1.8 ns decision time limit of the specification. The latch clock took 0.45 ns from the edge of
CLK at slow_cold in an ngspice run of ``clock_phases`` alone, with 100 to 200 fF on ``LCK``. On the
routed layout, with the clock tree's parasitics restored (see "Clock tree timed without its
parasitics"), the worst setup slack was then -0.041 ns at the slow library corner,
from ``in[3]`` to ``tzlo[5]``. The port buffer and one more buffer took 0.66 ns, the late select
(``nand2`` and ``o21ai``) 0.23 ns and the register's setup 0.34 ns, against 0.25 ns left in the
period and 1.08 ns of clock insertion delay. Every control output still had 0.48 ns to spare.
The SR latch's own edges at the ports, which replaced a ``buf_4`` driving cell in the same
change, cost a further 0.06 ns (timed on the final layout both ways).

Cause
-----

Each decision feeds up to 23 registers through their late selects, about 46 gate inputs, so it
needs two buffer levels after its port. That is more than the decision paths have at the slow
corner unless the registers are clocked later than the tree alone does it. The outputs had
the margin that the inputs lacked.

Fix
---

``flow/clock_root.tcl`` puts one ``clkdlybuf4s18_2`` between the clock port and the tree before
clock tree synthesis. It adds 0.50 to 0.56 ns at the slow corner and 0.18 to 0.20 ns at the fast
one to every register's clock, so the decision paths gain it and the controls lose it. On the
routed layout, swapping that cell for ``clkdlybuf4s15_2``, ``clkdlybuf4s25_2``, ``clkbuf_2`` and
``clkbuf_4`` left a smaller worst slack. ``flow/config.mk`` also sets ``buf_2`` as the port
buffer, because ``buffer_ports`` otherwise takes ``clkdlybuf4s15_1``, which put 0.68 ns on each
output.

The bench then gave a worst setup slack of +0.234 ns at the slow corner, on ``out[1]`` (the
majority decode of ``dout[1]`` after its register). The decision paths had +0.35 ns and the
slowest path between registers (``bit_index`` to ``caln``) +0.30 ns. The worst hold slack was
+0.152 ns at the fast corner, a removal check of ``ptra_n[0]``.

Once the latch clock was inverted (see "Latch clock in phase with CLK"), the same run of
``clock_phases`` gave 0.47 to 0.51 ns from the falling edge of CLK, and the constraint now takes
0.5 ns. The decision paths then keep +0.30 ns at the slow corner and +0.27 ns at the fast one,
and the bench's figures are unchanged.

The per-comparator trim searches later deepened the clock tree, and a ``buf_2`` now stands in
place of the delay cell (see "Per-comparator searches missed setup in the flow").
