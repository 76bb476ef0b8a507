Vote counters missed setup through the control decode
======================================================

Once the decision inputs were one gate from their registers, the flow bench (``make flow``) still
failed at the slow corner. After global routing the worst setup slack was -1.47 ns, on paths from
``round`` and ``bit_index`` to the vote counters and ``cal_range``. The late arrival of the
decisions played no part in them.

Cause
-----

Whether a clock counts a vote, decides a bit or finishes the calibration was decoded in that
same clock from ``cal_done``, ``round``, ``preamble``, ``step`` and ``bit_index``. The decode fanned
out to every vote counter and trim code before the increment and the late select. The stock flow
also maps every adder onto half-adder cells, which the ABC mapper cannot restructure, so the
small counters (``step``, ``round``, ``bit_index``) and the decode around them became chains of
``ha`` cells. At the slow corner the set-type flops of ``bit_index`` alone take 1.4 to 1.6 ns
from clock to output.

Fix
---

The three conditions (``counting``, ``deciding`` and ``finishing``) are registers now, loaded one
clock ahead from the stepping branch of the calibration block, which is the only branch that
leads to a vote. ``flow/config.mk`` sets ``ADDER_MAP_FILE`` empty, so ABC maps the counters as
plain logic. The logic bench passes with the registered conditions, and so does the Icarus
comparison of all outputs against the earlier RTL that "Comparator decisions missed setup at the
slow corner" describes.

On the routed layout of the flow bench (``make flow``), the slowest path between registers runs from
``bit_index`` to ``caln`` and has +0.30 ns of setup slack at the slow corner.
