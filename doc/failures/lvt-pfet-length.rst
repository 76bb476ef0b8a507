Bus reset pfet without a model
==============================

The first core drew the bus reset pfets as pfet_01v8_lvt at 0.15 um, and ngspice stopped with
"could not find a valid modelname" on the first convert run at typical.

Cause
-----

The kit's lvt pfet has no model below 0.35 um gate length.

Fix
---

The bus reset pfets are 8/0.35 um. The nfets of the pair carry most of the reset current, so the
longer pfet changes the reset time little.
