Cycle-1 threshold follows the common-mode difference of the two pairs
=====================================================================

Six mismatch samples a corner moved the dual comparator's 200 mV threshold by at most 0.06 mV at
typical and 0.07 mV at slow_cold when both pairs went from 0.9 V to 0.85 V common mode. With only
the input pair at 0.85 V and the reference pair left at 0.9 V, the same samples moved it by -0.10 to
-0.73 mV at typical and -0.51 to -1.41 mV at slow_cold (scratch binary search on the clocked
comparator, trim code 128).

Cause
-----

The tails sit 0.15 to 0.3 V above ground, near their knee, where even a w=128 l=1 device changes its
current by about 1 % for 50 mV of drain voltage. At the 200 mV threshold each pair carries about
three times more current on one side than on the other, and the gate-source difference of the two
sides depends on the tail current, so a pair that loses tail current moves the threshold. With ideal
tail currents the nominal shift at slow_cold falls from -0.77 mV to -0.12 mV. Tails of w=256 l=1 or
w=256 l=2 reduced it only from -1.43 mV to -1.22 and -1.05 mV (nominal, slow_cold, l=0.5 inputs).

Fix
---

None in the comparator. The threshold moves by up to 28 uV per mV of common-mode difference between
the pairs at slow_cold, so the reference C-DAC's common mode must follow the bus within about 10 mV.
