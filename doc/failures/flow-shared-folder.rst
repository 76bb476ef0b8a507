Flow runs sharing one folder
============================

The first CI run of ``signoff run`` started the flow bench three times at once, because the
reported controller power row holds at every corner. All three flows worked in build/flow, and
one synthesis failed when ABC could not open a constraint file that another run had just
removed, so the flow rows were not measured.

Cause
-----

The flow script took a fixed work folder, which is right for ``make flow`` and wrong for runs side
by side.

Fix
---

Under signoff the flow works in the run's own folder (SIGNOFF_DIR), so each run has its own
synthesis, layout and reports. ``make flow`` keeps build/flow.
