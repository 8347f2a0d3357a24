.. ---------------------------------------------------------------------------
.. crossing_negative_resistance.rst   -Re(Zc) lost at the crossings
.. ---------------------------------------------------------------------------

Negative resistance lost at the crossings of the ranges
=======================================================

Failure
-------

``make crossings`` on commit a63e7bc ran the backoff bench at every crossing
of 1.62 V and 1.98 V with -30 C and 85 C at tt, ss and ff, ss and ff with
either passive corner, with the count reached at the corner's own
temperature also judged at the other end of the range (trim code 4, vtune
0.9 V, core from its merged extraction). The table gives the misses of the
specification's 65 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) after back-off
     - Count held to the other end
   * - ss_cold_lowrc
     - 8, no start-up
     - 12.9 ohm
     - 48.3 ohm at 85 C
   * - ss_cold_hv_lowrc
     - 8
     - 24.3 ohm
     - 71.6 ohm at 85 C
   * - ss_hot_lowrc
     - 8
     - 48.3 ohm
     - 12.9 ohm at -30 C
   * - ss_hot_hv_lowrc
     - 8
     - 71.6 ohm
     - 24.3 ohm at -30 C
   * - ff_hot_lv_highrc
     - 7
     - 52.4 ohm
     - 90.2 ohm at -30 C
   * - ff_hot_lv
     - 7
     - 55.4 ohm
     - 71.3 ohm at -30 C
   * - tt_hot_lv
     - 7
     - 62.5 ohm
     - 81.1 ohm at -30 C
   * - ff_cold_lv_highrc
     - 7
     - 90.2 ohm
     - 52.4 ohm at 85 C
   * - ff_cold_lv
     - 8
     - 82.5 ohm
     - 64.4 ohm at 85 C

Cause
-----

Three causes were found with AC runs of the whole circuit in which the pbias
leg was an ideal current, swept from 20 uA to 60 uA at every crossing.

- The pbias leg was a 64 uA sink less a Vsg over poly return. With slow
  devices and low resistors at -30 C the return was 52.7 uA, so the leg fell
  to 12.7 uA against 25.6 uA at ss_cold, and the stage currents with it.
- At 1.62 V and 85 C the stage pfets sat 0.08 V to 0.2 V over Vdsat, and the
  0.2 um stage-2 nfet held n2 0.07 V to 0.28 V above n1. Their output
  conductance took about 2 dB of loop gain at 1.62 V, and more current gave
  no more gain: with the ideal leg at any current, 7 segments gave at most
  56 ohm at ff_hot_lv and 60 ohm at ss_hot.
- The 10.2 pF varactor banks raised the loop gain 2.3 dB to 2.6 dB from
  vtune = 0.9 V to 0 V, so the gain margin at ss_cold set the gain of the
  whole chain.

Attempts
--------

The table gives each attempt on the drawn core, from ``signoff sim`` runs
of the named benches unless it says AC runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Outcome
   * - stage-2 nfet gate AC-coupled through 1.8 pF and self-biased from m2
       through 20 kohm, pfets twice as wide, banks cut to 0.6 of their Cox,
       return 0.4 of the sink, comparator threshold re-centred
     - backoff at the 21 corners: at least 73.2 ohm; kick 4.2 to 59 at the
       five corners, stability -4.8 dB at ff_cold with its zero-phase
       crossing at 20 MHz
     - not kept, the coupling corner near 4 MHz made the loop oscillate
       near 20 MHz
   * - as above with 200 kohm, a corner at 0.44 MHz
     - AC runs of the loop: low crossing at 3.5 MHz and 14 dB down, gain
       margin at ss_cold 5.6 dB at 919 MHz
     - not kept
   * - stage 2 as a copy of stage 1 at twice its size, so n2 sits near n1;
       pfets twice as wide; phase resistor 3.4 times its value; banks at
       0.6; return under 0.7 of the sink; threshold re-centred
     - backoff at the 21 corners: at least 65.2 ohm; kick, stability,
       startup and tuning met at the five corners; pushing 25.8 ppm/V at
       ss_cold, 31.7 ppm/V with the stage-2 pfet in the 12 fingers that
       the latch-up rule needs
     - not kept, the stage currents rose 11% to 14% with the supply at
       ss, -30 C
   * - the last attempt with a return that rises with the supply (xpsd,
       xrsd, xpsm) and a steeper temperature law
     - see Fix
     - kept

Fix
---

Stage 2 is a copy of stage 1 at twice its size (0.15 um nfet), so n2 sits
near n1 at every corner and the stage-2 pfet keeps its headroom at 1.62 V.
Every pbias pfet is twice as wide, at 8 uA/um to 10 uA/um. The phase
resistor is 12.8 kohm at code 4, 3.4 times its former value, because the
0.15 um nfet loads n2 more. Each varactor bank has 6.4 pF of Cox, with its
blocking and return capacitors cut to 7 units and 1.68 pF of MIM added to
each Pierce node. The pbias leg is a 55 uA sink less a 20 uA return at tt, and
the return stays under 0.7 of the sink at every corner. A small return from
xpsm rises with the supply. The comparator threshold is re-centred between
the tt trips of 7 and 8 segments (l=9.5).

The table gives ``make crossings`` on the mended circuit (backoff bench,
core from its merged extraction). Every stop count and every count held to
the other end of the range lies between 65 and 390 ohm, and the part starts
at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) after back-off
     - Held to -30 C
     - Held to 85 C
   * - ff_cold
     - 7
     - 76.4 ohm
     - 76.4 ohm
     - 73.9 ohm
   * - ff_cold_highrc
     - 7
     - 93.3 ohm
     - 93.3 ohm
     - 81.3 ohm
   * - ff_cold_lv
     - 7
     - 75.3 ohm
     - 75.3 ohm
     - 67.3 ohm
   * - ff_cold_lv_highrc
     - 7
     - 87.5 ohm
     - 87.5 ohm
     - 66.7 ohm
   * - ff_hot
     - 7
     - 73.9 ohm
     - 76.4 ohm
     - 73.9 ohm
   * - ff_hot_highrc
     - 7
     - 81.3 ohm
     - 93.3 ohm
     - 81.3 ohm
   * - ff_hot_lv
     - 7
     - 67.3 ohm
     - 75.3 ohm
     - 67.3 ohm
   * - ff_hot_lv_highrc
     - 7
     - 66.7 ohm
     - 87.5 ohm
     - 66.7 ohm
   * - ss_cold
     - 8
     - 148.2 ohm
     - 148.2 ohm
     - 97.1 ohm
   * - ss_cold_hv
     - 7
     - 156.2 ohm
     - 156.2 ohm
     - 103.8 ohm
   * - ss_cold_hv_lowrc
     - 8
     - 118.4 ohm
     - 118.4 ohm
     - 122.7 ohm
   * - ss_cold_lowrc
     - 8
     - 71.0 ohm
     - 71.0 ohm
     - 94.5 ohm
   * - ss_hot
     - 8
     - 97.1 ohm
     - 148.2 ohm
     - 97.1 ohm
   * - ss_hot_hv
     - 8
     - 143.4 ohm
     - 161.7 ohm
     - 143.4 ohm
   * - ss_hot_hv_lowrc
     - 7
     - 100.2 ohm
     - 85.5 ohm
     - 100.2 ohm
   * - ss_hot_lowrc
     - 8
     - 94.5 ohm
     - 71.0 ohm
     - 94.5 ohm
   * - tt_cold_hv
     - 7
     - 116.4 ohm
     - 116.4 ohm
     - 106.4 ohm
   * - tt_cold_lv
     - 8
     - 116.2 ohm
     - 116.2 ohm
     - 103.4 ohm
   * - tt_hot_hv
     - 7
     - 106.4 ohm
     - 116.4 ohm
     - 106.4 ohm
   * - tt_hot_lv
     - 7
     - 84.5 ohm
     - 107.9 ohm
     - 84.5 ohm

The same runs give 7.19 dB of gain margin at ff, -30 C with high passives
(5.83 dB before) and 4.99 dB at ss, 1.98 V, -30 C (5.92 dB before), against
the limit of 6 dB. The smaller banks leave the tuning row 10.36 ppm
at its worst crossing, ff, -30 C with high passives.
