.. ---------------------------------------------------------------------------
.. pushing_low_passives.rst   pushing with slow devices and low passives
.. ---------------------------------------------------------------------------

Pushing with slow devices and low passives
==========================================

Failure
-------

With the pushing bench added to ``make crossings``, the circuit of commit
dc7b54c gave 26.81 ppm/V at ss devices, low resistors and capacitors,
1.62 V, -30 C and 26.83 ppm/V at 1.98 V, -30 C, against the
specification's 25 ppm/V. The part reaches 7 segments at either supply
there. The other 18 crossings gave 0.96 to 23.89 ppm/V.

Cause
-----

Pushing at ss and -30 C sat near the limit with high passives too
(23.5 ppm/V with 7 segments). With low resistors the return over xrc,
a Vsg over poly, rises faster than the Widlar copy that offsets it, so
the pbias leg fell from 26.6 uA to 22.3 uA, and pushing there falls about
4 ppm/V for each uA of leg. The supply-tracking return had been sized with
the pushing bench at the nominal ss corners only. At 85 C pushing rises
with the leg instead, about 2.5 ppm/V for each uA at ss with high
passives, where it stood at 23.9 ppm/V with 8 segments, so the leg could
not simply be raised.

Attempts
--------

Each attempt was judged with the pushing bench with its count set, in a
scratch folder with the core from its merged extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold_lowrc, 7 segments
     - ss_hot, 8 segments
     - Outcome
   * - none (dc7b54c)
     - 26.78 ppm/V
     - 23.88 ppm/V
     -
   * - the fixed sink 1 uA higher
     - 22.73 ppm/V
     - 26.43 ppm/V
     - not kept
   * - supply tracking 1.3 times stronger, the sink set to hold the leg at
       ss, -30 C, high resistors
     - 22.47 ppm/V
     - 26.37 ppm/V
     - not kept
   * - Widlar eighty times xmnr over 7.5 kohm, return over 23.9 kohm
       (leg 0.3 uA higher at ss, -30 C, high resistors)
     - 20.32 ppm/V
     - 25.95 ppm/V
     - not kept
   * - Widlar fifteen times xmnr over 8 kohm, return over 23.9 kohm, sink
       34.5 uA
     - 23.09 ppm/V
     - 24.19 ppm/V
     - kept

Fix
---

The fixed sink is 34.5 uA, the Widlar copy of nbias fifteen times xmnr
over 8 kohm (17.6 uA at tt) and the return 16 uA at tt. The leg with high
resistors at ss, -30 C stays at 26.6 uA, so the gain margin at ss, 1.98 V,
-30 C does not fall (stability bench: 5.004 dB, 5.003 dB before). With low
resistors there the leg rises 1.0 uA, at ss, 85 C 0.1 uA, and at ff, 85 C
with high resistors it falls 0.2 uA. Only the bias block changes.

``make crossings`` on the mended circuit (commit c077b76, core from its
merged extraction) gives pushing of 1.38 to 24.22 ppm/V at the 20
crossings, each with the count that its own supply reaches: 23.06 ppm/V at
ss_cold_lowrc, 23.07 at ss_cold_hv_lowrc, 23.59 at ss_cold_hv, 20.47 at
ss_cold with 8 segments and 24.22 at ss_hot with 8. -Re(Zc) with every
held count lies between 65.72 and 155.9 ohm, tuning is at least
10.40 ppm, and the gain margin at ss, 1.98 V, -30 C reads 5.00 dB, as
before.
