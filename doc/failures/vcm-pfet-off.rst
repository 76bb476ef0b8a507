C-DAC VCM pfet off at slow_cold
===============================

Each C-DAC group returns to VCM through a boosted nfet and a pfet. In the first cut the pfet was a
plain pfet_01v8 with its body on VDD and its gate at ground. A DC run of the 64 group's devices with
10 mV across them (scratch run) gave these on-resistances:

.. list-table::
   :header-rows: 1

   * - Device
     - typical
     - slow_cold
     - fast_hot
   * - boosted nfet, 6 um
     - 142 ohm
     - 136 ohm
     - 161 ohm
   * - plain pfet, 3 um, body on VDD
     - 26 kohm
     - 736 kohm
     - 6.3 kohm
   * - lvt pfet, 3/0.35 um, well on VCM
     - 4.1 kohm
     - 5.4 kohm
     - 3.6 kohm

The nfet carries the plate once its booster works, but a booster is charged only while its group is
away from VCM. After power-up, every group that starts at VCM has its booster enabled with an
uncharged capacitor, so its gate ends far below VCM + VDD and the nfet conducts little. The plain pfet
was then the only path to VCM, and at slow_cold it left the plates floating.

Cause
-----

The pfet source sits at VCM with its body at VDD, so 0.9 V of body bias lifts its threshold above its
0.9 V of gate drive.

Fix
---

The VCM pfet of every group is now a pfet_01v8_lvt (l=0.35 um, the shortest with a model) with its
well on VCM, the arrangement the reference C-DAC already uses. It conducts at every corner without
the booster, so no plate floats before the first off phase. While a group sits at VREFP the drain
junction to the well is forward biased by 0.435 V, which leaks 6 nA at fast_hot into the decoupled
VCM.

The sample bench with its 2 ns start-up pulse removed, so that no booster ever sees an off phase,
shows the difference at slow_cold (scratch run). With the plain pfet
the boosted gates stayed near 0.4 V, the 64 group plate wandered between 0.2 and 1.1 V and the
sampled-and-held SFDR was 27.6 dBc. With the lvt pfet the gates sat near 1.46 V, the plate swung
between 0.5 and 1.4 V while its DAC tracked and the SFDR was 59.4 dBc, against 76.6 dBc with
the pulse. The lvt pfet therefore keeps the array usable but does not replace the booster.

Each group moves once in every conversion, which recharges its booster, so only the first
conversion after power-up is affected. During calibration the sampling switches are open and the
cycle pointers stay low, so the groups keep the states in which their latches powered up. Moving
every group once before the first sample, for example during the 64 clocks that follow reset, would
close this case.
