Closing test put carries ahead of the late selects
==================================================

The first RTL with the closing test computed the tested neighbour (the code plus one after bit 0,
held at 255) and the fallback (the tested code minus one, held at 0) in the next-state logic of
each trim code, ahead of its late select, and decoded the trial bit from a three-bit index. The
synthesised netlist of the flow (``1_2_yosys.v``), timed with OpenSTA at the slow library corner
with ideal clocks and ``flow/constraint.sdc``, had a worst setup slack between registers of
-0.45 ns, from ``tzfb[0]`` to ``tzfb[6]`` through an ``or4_4`` (1.45 ns) and an ``or3_4``
(1.03 ns). The controller before the change gave +1.01 ns in the same check. With the neighbours
moved into registers, the worst path ran into them through an ``or4b_4`` (1.54 ns) and an
``or4_1`` (1.33 ns), at -0.52 ns.

Cause
-----

The 8-bit increment and decrement with their limits added four to five gate levels to the next
state of every trim code. ABC maps against the typical library, where three- and four-input or
gates look cheap. At the slow corner, with a 0.1 ns edge into 5 fF, they take 1.0 to 1.9 ns and
a majority gate 0.8 to 0.9 ns, against 0.15 to 0.3 ns for a nand2 or an a21oi. Mapping against
the slow library instead gave -0.41 ns in the same check.

Fix
---

Each search has a neighbour register, shared by the zero and cycle-1 codes of the outer
comparators. It is loaded in the settling clock with the code plus one, or during the closing
test with the code minus one, so a decision only chooses between registered values. A settling
clock always precedes a decision, so the register is current when it is used. The trial bit is a
one-hot register, and ``single`` and ``trial`` reset low, which gives them reset-type flip-flops
(0.77 ns from clock to output at the slow corner, against 1.24 to 1.33 ns for the set type). The
range flags of the final codes are registered in the settling clock of the last closing test,
and ``flow/config.mk`` bars the or3, or4 and maj3 cells.

Timed the same way, the worst slack between registers became +0.75 ns. A flow run with only the
or4 cells barred closed at +0.039 ns at the slow corner, on ``out[1]``, where a ``maj3_1`` decodes
``dout[1]`` after its register in 1.00 ns. With or3 and maj3 barred as well, ``make flow`` gives
+0.170 ns of setup slack (``out[0]``), +0.26 ns on the slowest path between registers, +0.40 ns on
the decision inputs, +0.203 ns of hold slack at the fast corner and no route violation.
