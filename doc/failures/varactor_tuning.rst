.. ---------------------------------------------------------------------------
.. varactor_tuning.rst   tuning short on the high-capacitance side
.. ---------------------------------------------------------------------------

Tuning short on the high-capacitance side
=========================================

Failure
-------

The tuning bench at tt (``signoff sim``, schematic, 7 segments, trim code 4)
pulled the frequency +31.9 ppm from vtune = 0.9 V to 0 V but only -7.8 ppm to
the supply, against the specification's 10 ppm each side. Later runs of the
same bench gave 0.33 ppm at ss_hot, 9.80 at ss_cold, 8.09 at tt, 6.40 at
ff_hot and 6.03 at ff_cold, short towards the supply at every corner.

Cause
-----

Small-signal C-V runs of the bank alone at tt (vgate 0.37 V) give a nearly
even swing, 2.1 pF down and 1.9 pF up from 4.4 pF. At the settled swing the
pull is uneven. Towards 0 V the amplitude rises as well and pulls the
reactance the same way, so a picofarad down moves the frequency about four
times as far as a picofarad up. The C-V midpoint also followed the poly
corner through vgate, from 0.77 V at ff_hot to 0.99 V at ss_hot.

Attempts
--------

The first three changes kept the 91 pF blocks. The table gives the tuning
bench at tt for each.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ppm to 0 V
     - ppm to vdd
     - Outcome
   * - first cut (7.3 pF bank Cox, vgate 0.37 V)
     - +31.9
     - -7.8
     - kept
   * - bank Cox 11 pF, blocking and return capacitors 137 pF, MIM load cut
       to 1.96 pF so each node keeps 10 pF
     - +49.9
     - -10.7
     - not kept
   * - as above, with vgate raised to 0.44 V (xrv l=50.7) to move the C-V
       step toward higher vtune
     - +40.2
     - -17.3
     - reverted

The third attempt met the row at tt and still took one back-off step
(-Re(Zc) 128.8 ohm at the stop count), but the stability bench at ss_cold
fell from 2.46 dB to 0.98 dB of gain margin, and a 4 us power-up run at
ss_cold (startup bench, motional arm removed) showed a sustained 0.27 V
oscillation at xout from about 1.2 us (failure note on the power-up
oscillation).

Fix
---

The stability bench judges vtune at 0 V, 0.9 V and vdd, and its worst case
at every corner is vtune = 0 V with 8 segments and code 0, where the nodes
carry the least capacitance. The bank therefore grew on the side of
vtune = vdd only. The bank has 10.2 pF of gate oxide (357 fingers), its
C-V midpoint sits near vtune = 0.92 V, and the fixed MIM load rose from
4.17 pF to 4.26 pF, so each node holds more capacitance at vtune = 0 V
than before. The blocking and return capacitors are stacked arrays of
43.6 pF. vgate now comes from an nfet gate voltage less 1.35 replica
thresholds, which puts the small-signal midpoint between 0.90 V and 0.93 V
at the five corners (``benches/varactor_cv.sp`` in bias mode).

The table gives the tuning bench for the attempts of the new bank. The
bench moves its amplitude list by whole spans, and the first step of each
run starts from rest and reads -Re(Zc) about 0.5 ohm to 1.1 ohm low, so a
settled amplitude just above 5.5 mA or 8.5 mA is never bracketed. Where
that happened the figure comes from a copy of the bench with longer
amplitude lists (mid 3 mA to 10.5 mA, high 2.5 mA to 8.5 mA), marked
"wide lists".

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - ppm to 0 V
     - ppm to vdd
   * - new bank, MIM load 3.83 pF, midpoint 0.92 V at tt and 0.98 V at
       ss_cold
     - tt
     - +16.5
     - -14.3
   * - same
     - ss_cold
     - +17.5
     - -12.1
   * - same
     - ss_hot
     - not printed
     - no oscillation at vdd
   * - MIM load 4.26 pF, vgate follower at 30 uA, midpoint 0.99 V at
       ss_cold and 0.86 V at ff_hot
     - ss_cold
     - +5.0
     - -16.3
   * - same
     - ff_hot
     - +22.1
     - -11.2
   * - replica multiplied by 1.35, midpoint 0.90 V to 0.93 V (kept)
     - tt
     - +15.1
     - -13.1
   * - same
     - ss_cold
     - +12.3
     - -10.4
   * - same
     - ff_hot, wide lists
     - +17.1
     - -14.7
   * - same
     - ff_cold, wide lists
     - +17.3
     - -18.6

The second attempt missed at ss_cold because the C-V midpoint there had
moved up to 0.99 V, which left 0.27 pF of small-signal swing towards 0 V.
Multiplying the replica made the midpoint nearly flat over the corners,
which settled both ss_cold and ff_hot.

Remaining
---------

With the drawn core and the reworked gain chain, the tuning bench gives
20.1 ppm (tt), 20.1 ppm (ss_hot), 20.9 ppm (ss_cold), 21.2 ppm (ff_hot)
and 21.3 ppm (ff_cold) each side (extracted core, one ``signoff sim`` run a
corner), so nothing of this failure remains open.
