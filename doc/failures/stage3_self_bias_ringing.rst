.. ---------------------------------------------------------------------------
.. stage3_self_bias_ringing.rst   stage-3 self-bias loop rings after a kick
.. ---------------------------------------------------------------------------

Stage-3 self-bias loop rings after a kick
=========================================

Failure
-------

With the reworked gain chain, the kick bench gave a late-to-early ratio of
0.348 at ss_cold against at most 0.1 (``signoff sim``, schematic, vtune at
vdd, 7 segments, trim code 0). The same bench gave 0.038 at tt.

Cause
-----

After the kick, xout rang near 4.3 MHz with a damping ratio near 0.3 and
about 3 mV of first swing, and g3n, g3p and n2 rang with it. A single run of
that case (1 us, schematic, ss_cold) was repeated with one part changed at a
time. Only the parts of the stage-3 self-bias loop moved the ring: doubling
the 20 kohm resistor from xout to g3n, or the coupling capacitor on g3n,
slowed it to about 3 MHz, and halving the resistor made it faster and
damped it within about 250 ns. The m2 decoupling, the stage-2 self-bias
return, the varactor return and gate resistors, and the pfet gate
resistors of stages 1 and 3 left it in place. The loop is xout through the
resistor to g3n and back through the segments, with the pole of g3n and a
slow pole of the heavily loaded xout.

Fix
---

The resistor from xout to g3n is 10 kohm (12 ns with the g3n capacitance).
The kick bench at ss_cold then gives 0.061, the stability bench 8.36 dB
against 8.16 dB before, and the backoff bench at ss_hot 52.9 ohm against
52.7 ohm (``signoff sim``, schematic, one corner a run).

With the stage-3 pfet gates later coupled through 0.3 pF in place of
1.25 pF, the same loop at 10 kohm gave 0.108 at tt on the extracted core,
and the resistor is now 5 kohm. The figures are in the failure note on the
gain chain short of negative resistance on the extracted core.
