.. ---------------------------------------------------------------------------
.. hot_corner_negative_resistance.rst   back-off rules missed at 85 C
.. ---------------------------------------------------------------------------

Negative resistance short at the hot corners
============================================

Failure
-------

With the gain chain that meets the stability row, the backoff bench
(``signoff sim``, schematic, trim code 4) meets the specification's 65 ohm
at the stop count at every corner, but not the back-off rules of the
architecture (80 ohm at the stop count and the count below it, 70 ohm at the
floor count, 65 ohm at 85 C with the count reached at -30 C). The table
gives the bench's figures with FLOOR at 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) at the stop count
     - At the count below and the floor
     - At 85 C, count reached cold
   * - tt
     - 7
     - 95.8 ohm
     - 95.8 ohm
     -
   * - ss_hot
     - 8
     - 75.8 ohm
     - 56.9 ohm
     -
   * - ss_cold
     - 7
     - 120.9 ohm
     - 120.9 ohm
     - 56.9 ohm
   * - ff_hot
     - 7
     - 67.9 ohm
     - 67.9 ohm
     -
   * - ff_cold
     - 7
     - 103.0 ohm
     - 103.0 ohm
     - 67.9 ohm

Cause
-----

The stage currents come from the pbias mirror and do not change with
temperature, so each stage's transconductance falls as the part warms. AC
runs of the loop at ss split by stage show the loop gain at 622 MHz falling
3.3 dB from -30 C to 85 C, about 1 dB in each stage (0.8 dB, 1.1 dB and
1.1 dB). The chain may not have more gain than the gain margin at ff_cold
allows, where vtune = 0 V raises the loop gain about 5 dB over 0.9 V and the
margin is 6.36 dB against 6 dB. The hot corners are then left with a loop
gain of 0.63 (ss_hot) and 0.67 (ff_hot) at 7 segments, where -Re(Zc) is
below 70 ohm.

FLOOR is 7. No count below 8 gives 70 ohm at ss_hot, and 7 is the count
whose floor figure is highest while the typical part can still take its one
step.

Attempts
--------

The table gives -Re(Zc) at ss_hot at 8 and 7 segments for each attempt.
"AC deck" marks figures from a hand-written AC deck copied from the
stability bench, with -Re(Zc) from a 1 A injection at 622.31 MHz as in the
backoff bench. The cold-to-hot ratio is the loop gain at 7 segments, ss_cold
over ss_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 8 segments
     - 7 segments
     - Cold-to-hot ratio
     - Outcome
   * - stage 1 at 1.01 mA with a 450 ohm load, stage 2 at 560 uA, 300 uA
       segments (backoff)
     - 61.9 ohm
     - 46.1 ohm
     - 1.48 (AC deck)
     - not kept
   * - stage 1 nfet widened to 60 um with its source resistor at l=1.2, and
       segment source resistors at l=2.5, to flatten gm over temperature
       (AC deck)
     - 39 and 47 ohm
     - 29 and 35 ohm
     - 1.54 and 1.48
     - not kept
   * - lead in stage 1, 900 uA in stage 2 with L of 0.2 um, 270 uA segments
       (backoff)
     - 75.8 ohm
     - 56.9 ohm
     - 1.44 (AC deck)
     - kept, best figure

Degeneration lowered the loop gain at both ends of the range and left the
ratio where it was.

Next step
---------

A stage bias that rises with temperature (a constant-gm or PTAT reference
in the bias block) would hold gm rather than current. A smaller rise of the
loop gain at vtune = 0 V at ff_cold would let the chain carry more gain at
every corner.
