Subcircuit parameters lost in nested instances
==============================================

The bootstrapped switch first computed its device widths in a ``.param`` line inside the subcircuit
(for example ``side={sqrt(12*w)}``). Alone it simulated, but as the VCM switch inside the C-DAC,
instantiated with ``w={max(6*n/64,1.7)}``, ngspice 45 reported a formula error for every derived
parameter and stopped.

Cause
-----

ngspice substitutes the parent's expression into the child's ``.param`` line before the parent's own
parameter is known, and the result is not a number.

Fix
---

Every derived width and area is written as an expression of the subcircuit parameter on the device
line itself, and the cells contain no ``.param`` lines. Widths that can fall below the model's
minimum are clamped with ``max(...,0.42)``.
