Boost capacitor bottom plate below ground at turn-on
====================================================

In the first bootstrapped switch the bottom plate of the boost capacitor (``CB``) floated between
the release of its pull-down and the moment the boosted gate turned on the input device. A sine
input at fast_hot (``signoff sim ... oxide --corner fast_hot``, 1.9 V) showed ``CB`` and ``Y`` at
-0.46 V while ``EN`` was high, so the enable device saw 2.36 V across its oxide.

Cause
-----

When the top pfet connects the capacitor to the gate, the capacitor's top plate gives up the charge
of the gate load and falls, and the floating bottom plate follows it below ground. The precharge
pfet then refilled the capacitor from VDD, which also inflated the boost beyond VDD.

Fix
---

An nfet with its gate on ``EN`` (``XMIN3``, w/8) ties the bottom plate to ``IN`` from the enable
edge, and the boosted input device completes the connection above VDD minus a threshold. The worst
gate-to-channel voltage over a sine input is now 1.92 V at fast_hot (VDD 1.9 V) and 1.75 V at
slow_cold, from scratch runs of the switch over a sine input at those corners. The boost is now lower, so the
sampling switch is 27 to 33 ohm over a 0.5 to 1.3 V input at typical instead of 25 to 28 ohm.
