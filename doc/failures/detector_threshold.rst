.. ---------------------------------------------------------------------------
.. detector_threshold.rst   threshold too low, three back-off steps
.. ---------------------------------------------------------------------------

Detector threshold too low
==========================

Failure
-------

With the first threshold resistor (res_high_po, w=2 l=5, about 1.0 kohm, so
20 mV between the follower gates) the backoff bench at tt (``signoff sim``,
schematic) saw amp_hi high at 8, 7 and 6 segments and stopped at 5. The
typical part took three steps and -Re(Zc) at the stop count was 59.2 ohm,
below the specification's 65 ohm.

Cause
-----

The threshold had been sized for about 70 mV of peak swing at xout. The swing
at the settled point is far smaller and falls with the count, because fewer
segments settle at a lower motional current and a smaller xout. Runs of the
detector with its clock stopped, at fixed drive, gave a detected step of about
47 mV at the settled point of 8 segments and 35 mV at that of 7. The clocked
comparator then trips below the step that its idle inputs suggest, so a
threshold taken from those levels alone still left 7 segments high (6 of 7
samples at l=10.3).

Fix
---

The threshold is found from comparator decision runs at the settled
amplitudes of 8 and 7 segments (oscbench::decision, tt). 7 segments trip low
between l=10.3 and l=11, 8 segments between l=14 and l=15. The resistor is
l=12.4 (about 2.5 kohm), midway, so the typical part takes exactly one step.
