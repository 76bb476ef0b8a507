Reference unit group returns to VCM late at slow_cold
=====================================================

The reference C-DAC leaves its unit group at VREFP after cycle 4, and the next conversion's reset
pulse (0.5 ns) must bring that group and both top plates back to VCM. At slow_cold the first design
(VCM booster of w=1.7 on the unit group) returned the bottom plate only about 0.45 ns after the
pulse began, so the top-plate reset released the plates before the unit's charge had moved. With a
w=4 booster the cycle-3 and cycle-4 thresholds were still 0.5 mV low (11.04 and 2.35 mV against
11.55 and 2.89 mV).

Cause
-----

A bootstrapped VCM switch conducts only once its gate is above VCM plus a threshold, which happens
after the boost capacitor's bottom plate has followed VCM. That chain takes about 0.4 ns at ss and
-40 C, nearly the whole reset pulse.

Fix
---

The VCM pfet of each P-side group is now an lvt pfet (w at least 2, l=0.35) with its well on VCM, so
its threshold carries no body effect and it conducts as soon as the select falls, ahead of the
booster. While the group sits at VREFP its drain junction is forward biased by 0.4 V, a leak well
under 1 uA into the decoupled VCM. The VCM boosters of the reference groups are at least w=4. In the
refset bench (two conversions with a long first reset, the second measured, reltol=1e-5, ``signoff
sim ... refset --corner slow_cold``, scratch run) the cycle-2 to cycle-4 thresholds
are within 0.1 mV of a quarter, a sixteenth and a sixty-fourth of the cycle-1 threshold at every
corner (slow_cold: 46.21, 11.49 and 2.80 mV against 46.28, 11.57 and 2.89 mV).

Note that the thresholds moved by 0.6 mV between the default reltol and reltol=1e-5, so threshold
benches use reltol=1e-5.
