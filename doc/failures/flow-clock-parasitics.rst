Clock tree timed without its parasitics
=======================================

The first complete run of the flow bench (``make flow``) printed a worst setup slack of -0.245 ns
at the slow library corner, on a decision path into ``tclo``. Its timing log held 124 warnings
(``STA-1650`` and ``STA-1648``) from reading ``6_final.spef``, one for every net and buffer of
the clock tree, and the bench passed over them. The clock reached the registers 0.78 ns after
the port. Timed again with the tree's names changed before extraction, the same layout gave
1.08 ns of insertion delay and -0.041 ns of slack.

Cause
-----

Clock tree synthesis names its buffers and nets after the clock net, which is the port bit
``in[0]`` of the one-vector interface (``clkbuf_4_4_0_in[0]``, ``clknet_4_4_0_in[0]``). OpenROAD
writes these names into the SPEF with escaped brackets and then cannot find them when it reads
the file back, so every clock net was timed without wire load. The stock flow's own final report
has the same fault.

Fix
---

The delay cell that ``flow/clock_root.tcl`` places ahead of the tree drives a net named
``clock``, so the tree's names carry no brackets. The bench now fails on any warning from
reading the SPEF and on any net that has a load but no parasitics. Outputs that drive nothing
(the dummy loads of the tree and the spare output of a tie cell) are the only drivers left
without them.
