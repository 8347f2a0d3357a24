.. ---------------------------------------------------------------------------
.. varactor_tuning.rst   tuning short on the high-capacitance side
.. ---------------------------------------------------------------------------

Tuning short on the high-capacitance side
=========================================

Failure
-------

The first tuning bench at tt (``signoff sim``, schematic, 7 segments, trim
code 4) pulled the frequency +31.9 ppm from vtune = 0.9 V to 0 V but only
-7.8 ppm to the supply, against the specification's 10 ppm each side.

Cause
-----

Small-signal C-V runs of the bank alone at tt (vgate 0.37 V) gave a nearly
even swing, 2.1 pF down and 1.9 pF up from 4.4 pF. At the settled swing the
pull is uneven. Frequency moves less for each picofarad on the high side,
and the bank was too small to leave margin there.

Fix
---

Two changes, each checked with the tuning and backoff benches at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - ppm to 0 V
     - ppm to vdd
   * - first cut (7.3 pF bank Cox, vgate 0.37 V)
     - +31.9
     - -7.8
   * - bank Cox 11 pF, blocking and return capacitors 137 pF, MIM load cut
       to 1.96 pF so each node keeps 10 pF
     - +49.9
     - -10.7
   * - vgate raised to 0.44 V (xrv l=50.7), which moves the C-V step
       toward higher vtune
     - +40.2
     - -17.3

After both changes the typical part still takes one back-off step and
-Re(Zc) at the stop count is 128.8 ohm.
