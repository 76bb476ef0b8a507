Per-comparator searches missed setup in the flow
================================================

The first RTL of the per-comparator searches (see "Trim search misled by comparator noise")
computed the end of each step from the vote margin and the vote count inside the clock, and
chose the next code from the step's two candidates after it. ``make flow`` gave -1.089 ns of setup
slack at the slow library corner, from ``search_lo.lead[1]`` through the margin compare, the
candidate code and its range check to ``cal_range``. About 60 endpoints failed, among them every
trim code, the round controls and the neighbour registers, which took their direction from the
late-selected settling flag.

With the step's end, its majority and the margin limits registered a vote ahead, and the codes one
above and one below the tested code kept in registers, every path between registers met. The
lower bits of DOUT then missed by 0.047 ns: they are decoded by two ``xnor2_1`` after their
register, and the clock tree had grown from 182 to 294 flip-flops, so the registers were clocked
later. A ``clkdlybuf4s15_2`` ahead of the tree gave -0.143 ns, because at that load it is slower
than ``clkdlybuf4s18_2``. A ``clkbuf_2`` there left the tree unbuilt and 7.2 ns of clock
insertion. A setup margin of 0.2 ns in the flow changed nothing, because the flow's own timing
met the path.

Fix
---

``flow/clock_root.tcl`` places a ``buf_2`` ahead of the tree in place of the delay cell, which
moves about 0.18 ns from the decision inputs to the controls. ``make flow`` then gives +0.097 ns of
setup slack at the slow corner and +0.127 ns of hold slack at the fast one, no route violation,
+0.14 ns on the DOUT outputs and +0.24 ns on the decision inputs.
