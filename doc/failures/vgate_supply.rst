.. ---------------------------------------------------------------------------
.. vgate_supply.rst   varactor gate bias moving with the supply
.. ---------------------------------------------------------------------------

Varactor gate bias moving with the supply
=========================================

Failure
-------

The first pushing bench at tt (``signoff sim``, schematic, 7 segments,
vtune 0.9 V) gave 20.1 ppm/V. That is inside the specification's 25 ppm/V,
but with little margin for the slow and fast corners. Operating-point runs
of the bias block at tt showed vgate moving 61 mV between 1.62 V and
1.98 V.

Cause
-----

The vgate replica was pulled down by a single nfet sink (xmnv1) whose drain
sits near the supply. Its output conductance let the replica current, and
with it vgate, follow the supply. Because the varactor bank is biased on the
steep part of its C-V curve, each millivolt on vgate moves the load
capacitance as a millivolt on vtune would.

Fix
---

The sink was split into a self-cascode pair (xmnv1, w=2, below xmnv1c,
w=16, both l=1) on the same nbias gate. The cascode device holds the drain
of the lower device, so the replica current no longer follows the supply.
Operating-point runs of the bias block at tt then gave vgate 0.368 V at
1.62 V and 0.377 V at 1.98 V (9.5 mV), and the pushing bench at tt gave
12.65 ppm/V.
