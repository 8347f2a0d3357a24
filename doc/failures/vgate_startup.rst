.. ---------------------------------------------------------------------------
.. vgate_startup.rst   varactor gate bias slow after power-up
.. ---------------------------------------------------------------------------

Varactor gate bias slow after power-up
======================================

Failure
-------

The startup bench at ss_cold (``signoff sim``, schematic) gave a bias error
of 223 mV against the specification's 50 mV, 20 us after a 1 us supply ramp.
The worst node was vgate. At tt the same bench gave 42.2 mV.

Cause
-----

The pins rise to their bias level at power-up, and the 91 pF blocking
capacitors of both varactor banks carry that rise onto the varactor gates and
vgate, which reached about 0.88 V. The only path back down was the 4 uA sink
(xmnv2, w=1) of the vgate replica, which had to discharge about 200 pF of
gate networks at about 25 mV/us. A 61 us run at tt showed vgate at 0.415 V
after 21 us against an operating point of 0.373 V, and at ss_cold the
operating point is lower still (0.19 V).

Fix
---

The sink was widened to w=4 (19 uA), with the replica pfet (w=45) and its
source mirror (w=25.5) scaled so that vgate keeps its operating point
(0.369 V at tt, from an operating-point run of the bias block). The startup
bench at ss_cold then gave 19.2 mV. The first sizing is kept as the planted
fault tests/faults/vgate_sink.patch, which the startup row must catch.

Later
-----

After the replica sink was self-cascoded (see the failure note on the
varactor gate bias moving with the supply), the full signoff run of the
schematic at all five corners applied the planted fault and the startup row
still passed: 15.6 mV at ss_cold with the w=1 sink against 24.0 mV with the
w=4 sink. The self-cascode pair (w=2 below w=16) now also pulls vgate back
after power-up. The w=4 sink is kept; the planted fault is no longer caught
and is listed in signoff/pending. The planted fault
tests/faults/pbias_reference.patch, which the supply_current row catches,
covers the bias block in its place.
