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

The varactor bank then grew to 10.2 pF of gate oxide, and the same bench
gave the figures below, again with FLOOR at 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) at the stop count
     - At 85 C with this count
   * - tt
     - 7
     - 90.7 ohm
     - 62.0 ohm
   * - ss_hot
     - 8
     - 52.7 ohm
     - 52.7 ohm
   * - ss_cold
     - 7
     - 95.7 ohm
     - 40.4 ohm
   * - ff_hot
     - 7
     - 77.6 ohm
     - 77.6 ohm
   * - ff_cold
     - 7
     - 96.4 ohm
     - 77.6 ohm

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

Part of the loss at ss_hot came with the larger bank. At ss_hot and
vtune = 0.9 V the bank holds 4.73 pF against 3.73 pF before, while the MIM
load was cut by only 0.34 pF, so each Pierce node carries 0.66 pF more. The
table gives -Re(Zc) at ss_hot and 8 segments, with the stage bias of the
time, from an AC deck of the schematic that repeats the backoff bench's
small-signal run.

.. list-table::
   :header-rows: 1

   * - Varactor and load
     - -Re(Zc)
   * - current bank and MIM load
     - 52.7 ohm
   * - earlier bank (7.3 pF Cox, 91 pF blocks) and its 4.17 pF load
     - 67.8 ohm
   * - current bank, MIM load cut by 0.66 pF a node
     - 70.0 ohm

The loss is the added node capacitance and not the bank's Q, which fell from
330 to 62 at 622 MHz but adds only 0.3 mS against the 39 mS susceptance of
each node.

The stage bias alone cannot give 65 ohm at ss_hot. An ideal current added to
the pbias reference leg in the same AC deck (-9 uA to +12 uA on 31 uA)
raises -Re(Zc) at ss_hot and 8 segments to at most 64.4 ohm, near +8 uA, and
it falls again above that. The limit is headroom at 1.62 V. With the stage
bias of the fix below, the stage-2 pfet (xm2p) sits 56 mV above its Vdsat at
ss_hot, and its 0.78 mS of output conductance loads n2 more than the
3.75 kohm phase resistor does. At 1.98 V the same corner gives 86.7 ohm with
the fixed current and 112.6 ohm with 12 uA added. Trim codes 2 and 3 give
62.9 ohm and 63.3 ohm, so the trim code does not help either.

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
   * - source bypass zero in stage 1, 900 uA in stage 2 with L of 0.2 um, 270 uA segments
       (backoff)
     - 75.8 ohm
     - 56.9 ohm
     - 1.44 (AC deck)
     - kept
   * - stage bias rising with temperature, a 68 uA sink less a Vsg/R return
       (backoff at ss_hot and ss_cold, schematic)
     - 64.2 ohm
     - 51.2 ohm
     - not run
     - not kept, the leg current moved 4.4% over the supply
   * - as above with the sink self-cascoded (backoff at ss_hot and ss_cold,
       schematic)
     - 64.2 ohm
     - 51.1 ohm
     - not run
     - not kept, pushing at ff_cold rose from 4.3 to 23.8 ppm/V (pushing,
       schematic), and the count below the stop at ss_cold gave 60.5 ohm
   * - as above with a 64 uA sink and a 15.9 kohm return resistor, so the
       cold current falls less (backoff at every corner, schematic)
     - 63.6 ohm
     - 50.3 ohm
     - not run
     - kept, 0.6 ohm below the row above at ss_hot, with 17.6 ppm/V at
       ff_cold and 74.0 ohm at the count below the stop at ss_cold

Degeneration lowered the loop gain at both ends of the range and left the
ratio where it was. The attempt with the stage-1 source bypass zero was measured
before the bank grew. With the current bank and the fixed stage bias the
same chain gives 52.7 ohm and 40.4 ohm.

Fix
---

The pbias reference leg now takes a 64 uA sink, mirrored from iref, less a
current that xmpc2 returns into the leg. That return is the weak-inversion
Vsg of xmpc1 across a 15.9 kohm poly resistor. It falls about 0.36%/K, so the
leg current rises with temperature and holds the stage gm as the part warms.
A delta-Vgs over poly was not taken, because it falls with the high resistors
of ss, where the gain is shortest. The sink is self-cascoded, because the leg
current is the difference of two larger ones. The leg moves 0.9% from
1.62 V to 1.98 V at tt, against 2.3% with the fixed mirror.

The table gives the leg current from operating points of the schematic (AC
deck). It was 31.4 uA at tt with the fixed mirror, and 30.9 uA to 31.9 uA
over the five corners.

.. list-table::
   :header-rows: 1

   * - Process
     - -30 C
     - 27 C
     - 85 C
   * - tt
     - 25.5 uA
     - 31.5 uA
     - 37.5 uA
   * - ss
     - 25.7 uA
     - 31.0 uA
     - 36.4 uA
   * - ff
     - 25.0 uA
     - 31.8 uA
     - 38.5 uA

The second table gives the backoff and stability benches (``signoff sim``,
schematic, trim code 4) with this bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) at the stop count
     - At the count below
     - At 85 C with this count
     - Gain margin
   * - tt
     - 7
     - 90.9 ohm
     - 90.9 ohm
     - 77.4 ohm
     - 8.63 dB
   * - ss_hot
     - 8
     - 63.6 ohm
     - 50.3 ohm
     - 63.6 ohm
     - 10.55 dB
   * - ss_cold
     - 8
     - 96.6 ohm
     - 74.0 ohm
     - 63.6 ohm
     - 8.49 dB
   * - ff_hot
     - 7
     - 88.5 ohm
     - 88.5 ohm
     - 88.5 ohm
     - 9.10 dB
   * - ff_cold
     - 7
     - 98.5 ohm
     - 98.5 ohm
     - 88.5 ohm
     - 8.50 dB

The current bench gives 4.90 mA of core current and 5.24 mA in all at tt
(4.85 mA and 5.19 mA with the fixed mirror). ss_cold now keeps all 8
segments, because its lower current leaves the amplitude below the
threshold, so its held count gives 63.6 ohm at 85 C against 40.4 ohm
before. Its comparator read high on 1 of 6 clocks at 8 segments, so an
offset can still take it to 7 segments, where it gives 74.0 ohm cold and
50.3 ohm at 85 C. The specification's 65 ohm is still missed by 1.4 ohm at
ss_hot, and so is the project's 65 ohm at 85 C after a cold back-off at
ss_cold. The 80 ohm rules of the architecture are missed at ss_hot and at
the count below the stop at ss_cold.

The lower cold current costs supply pushing at the cold corners, because
theta at 1.62 V and 1.98 V drifts apart by about 2 degrees there. The
pushing bench gives 17.6 ppm/V at ff_cold and 10.8 ppm/V at ss_cold
(4.3 ppm/V and 6.4 ppm/V with the fixed mirror), against the
specification's 25 ppm/V. The tuning bench gives 21.2 ppm at ss_cold, and
the startup bench 0.69 mV of bias error there.

The kick bench misses its 0.1 at the cold corners with either bias, worst
with vtune at the supply. It gives 0.245 at ss_cold and 0.112 at ff_cold,
against 0.348 and 0.124 with the fixed mirror (kick, schematic).

Next step
---------

The remaining shortfall is in the gain chain and the node capacitance, not
in the bias. The changes below would each raise the ss_hot figure, and
either must be checked against the ff_cold gain margin:

- Give the stage-2 pfet more headroom at 1.62 V, for example by setting n2
  lower or by a lower current density in xm2p with the mirror ratio kept.
  The 1.98 V figures above show what the headroom is worth.
- Cut the MIM load by the 0.66 pF a node that the larger bank added. With
  this bias the AC deck then gives 78.4 ohm at ss_hot and 118.5 ohm at
  ss_cold with 8 segments, and 63.0 ohm and 95.7 ohm with 7.

Outcome
-------

The MIM load was cut by 0.66 pF a node with the gain chain reworked for the
drawn core (failure note on the extracted core's negative resistance). The
kick misses above were those of the 20 kohm stage-3 self-bias resistor
(failure note on the stage-3 self-bias ringing). With this bias and the
extracted core the backoff bench gives 73.8 ohm at ss_hot and, at 85 C
with the count reached cold, 73.8 ohm (ss) and 80.5 ohm (ff), so the
specification's rows and hot_hold are met. The architecture's 80 ohm and
70 ohm rules at the count below the stop are still missed at ss_hot
(54.9 ohm) and listed as backoff_rules.
