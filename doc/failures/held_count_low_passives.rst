.. ---------------------------------------------------------------------------
.. held_count_low_passives.rst   count held from 85 C with low passives
.. ---------------------------------------------------------------------------

Count held from 85 C with low passives
======================================

Failure
-------

With the back-off walk reading the comparator on the way up to each settled
amplitude, ``make crossings`` on commit 9f945fe gave two misses at slow
devices with low resistors and capacitors and 1.62 V (trim code 4, core from
its merged extraction).

- At 85 C the part stops at 7 segments. Held to -30 C, 7 segments give
  48.6 ohm against the specification's 65 ohm.
- At -30 C the part keeps 8 segments and settles at 1.70 mA at mid-range,
  1.28 mA to 1.90 mA over the tuning range. The tuning row reads 6.79 ppm
  against at least 10.

Cause
-----

The pbias leg was a fixed 55 uA sink less a return of a weak-inversion Vsg
over poly. The return grows as the poly resistors fall and as the part
cools, so at ss, -30 C the leg fell from 26.9 uA with high resistors and
capacitors to 17.3 uA with low ones, and -Re(Zc) at 7 segments from
113 ohm to 48.6 ohm. Short of loop gain, the part settled at a low
amplitude, which moved from 1.90 mA to 1.28 mA over the tuning range.

The leg cannot simply be raised. Pushing at ss, 1.62 V follows the leg
closely, falling about 5 ppm/V for each uA of leg at -30 C and rising
1.5 ppm/V to 5 ppm/V for each uA at 85 C, and the gain margin at ss, 1.98 V, -30 C
(4.99 dB, listed as open) falls with the leg there.

Attempts
--------

Each attempt was judged with small-signal runs at the 21 corners, the
stability sustaining loop at count 8, code 2 and vtune 0 V, and the pushing
bench at ss_cold and ss_hot with its count set, in a scratch folder with the
core from its merged extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Outcome
   * - A Widlar copy of nbias added to the sink (18 uA at tt), the fixed
       sink cut to 40 uA
     - 7 segments at least 68 ohm at the 21 corners, tuning 14.6 ppm at
       ss_cold_lowrc, held_cold 83.3 ohm at ss_hot_lowrc (``signoff
       sim``); pushing 25.2 ppm/V at ss_cold and 27.6 ppm/V at ss_hot
     - not kept
   * - as above with the supply-tracking return doubled
     - pushing 13.4 ppm/V at ss_cold and 35.4 ppm/V at ss_hot, because the
       reactance falls with the supply at -30 C and rises at 85 C
     - not kept
   * - Widlar 15 uA, return cut to 17 uA, supply tracking set by a long
       nfet, so that it is stronger cold than hot
     - pushing 22.1 ppm/V at ss_cold (24.8 with 7 segments) and
       22.6 ppm/V at ss_hot; gain margin 4.96 dB at ss, 1.98 V, -30 C
     - not kept, the margin fell
   * - as above with the supply tracking 1.5 times stronger
     - see Fix
     - kept

Fix
---

The sink is a fixed 38 uA and a Widlar copy of nbias (15 uA at tt), whose
delta-Vgs over poly rises with the return as the resistors fall. The
return is 17 uA at tt. The supply-tracking return is set by a long nfet
with its gate at the supply, whose mobility gives it about 1.6 times the
slope at -30 C that it has at 85 C. From the high to the low resistors at
ss, -30 C the leg now falls 16% rather than 36%. The chain and the drawn
core are unchanged. The shares of the sink and the return were set again
later for pushing with low passives (failure note "Pushing with slow
devices and low passives").

The table gives ``make crossings`` on the mended circuit (backoff and
tuning benches, core from its merged extraction). Every stop count, held
to either end of the temperature range, lies between 65 and 390 ohm, and
tuning is at least 10 ppm at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - -Re(Zc) after back-off
     - Held to -30 C
     - Held to 85 C
     - Tuning
   * - ff_cold
     - 7
     - 73.3 ohm
     - 73.3 ohm
     - 73.0 ohm
     - 11.09 ppm
   * - ff_cold_highrc
     - 7
     - 95.6 ohm
     - 95.6 ohm
     - 80.6 ohm
     - 10.38 ppm
   * - ff_cold_lv
     - 7
     - 74.1 ohm
     - 74.1 ohm
     - 68.2 ohm
     - 11.36 ppm
   * - ff_cold_lv_highrc
     - 7
     - 86.9 ohm
     - 86.9 ohm
     - 66.0 ohm
     - 10.94 ppm
   * - ff_hot
     - 7
     - 73.0 ohm
     - 73.3 ohm
     - 73.0 ohm
     - 11.91 ppm
   * - ff_hot_highrc
     - 7
     - 80.6 ohm
     - 95.6 ohm
     - 80.6 ohm
     - 11.12 ppm
   * - ff_hot_lv
     - 7
     - 68.2 ohm
     - 74.1 ohm
     - 68.2 ohm
     - 12.38 ppm
   * - ff_hot_lv_highrc
     - 7
     - 66.0 ohm
     - 86.9 ohm
     - 66.0 ohm
     - 12.08 ppm
   * - ss_cold
     - 8
     - 147.7 ohm
     - 147.7 ohm
     - 101.5 ohm
     - 13.41 ppm
   * - ss_cold_hv
     - 7
     - 155.9 ohm
     - 155.9 ohm
     - 109.1 ohm
     - 13.08 ppm
   * - ss_cold_hv_lowrc
     - 7
     - 123.8 ohm
     - 123.8 ohm
     - 113.6 ohm
     - 12.64 ppm
   * - ss_cold_lowrc
     - 7
     - 99.6 ohm
     - 99.6 ohm
     - 92.4 ohm
     - 14.16 ppm
   * - ss_hot
     - 8
     - 101.5 ohm
     - 147.7 ohm
     - 101.5 ohm
     - 13.23 ppm
   * - ss_hot_hv
     - 7
     - 109.1 ohm
     - 155.9 ohm
     - 109.1 ohm
     - 13.00 ppm
   * - ss_hot_hv_lowrc
     - 7
     - 113.6 ohm
     - 123.8 ohm
     - 113.6 ohm
     - 11.47 ppm
   * - ss_hot_lowrc
     - 7
     - 92.4 ohm
     - 99.6 ohm
     - 92.4 ohm
     - 12.13 ppm
   * - tt_cold_hv
     - 7
     - 114.2 ohm
     - 114.2 ohm
     - 107.7 ohm
     - 11.59 ppm
   * - tt_cold_lv
     - 7
     - 108.7 ohm
     - 108.7 ohm
     - 88.3 ohm
     - 12.22 ppm
   * - tt_hot_hv
     - 7
     - 107.7 ohm
     - 114.2 ohm
     - 107.7 ohm
     - 11.55 ppm
   * - tt_hot_lv
     - 7
     - 88.3 ohm
     - 108.7 ohm
     - 88.3 ohm
     - 12.05 ppm

The same runs give 5.00 dB of gain margin at ss, 1.98 V, -30 C (4.99 dB
before), still under the specification's 6 dB and listed as open. The
pushing bench with its count set, in a scratch folder with the core from
its merged extraction, gives 20.4 ppm/V at ss_cold with 8 segments and
23.3 ppm/V with 7, and 23.9 ppm/V at ss_hot with 8 segments and 20.3 ppm/V
with 7. The tuning bench with its count set to 7 gives 15.0 ppm at
ss_cold. Both nominal ss corners now hold 8 segments in the backoff walk,
and ss_cold reads exactly half of its clock edges high on the way up, at
the edge of a step, which the envelope model takes.
