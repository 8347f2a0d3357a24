.. ---------------------------------------------------------------------------
.. varactor_tuning.rst   tuning short on the high-capacitance side
.. ---------------------------------------------------------------------------

Tuning short on the high-capacitance side
=========================================

Failure
-------

The tuning bench at tt (``signoff sim``, schematic, 7 segments, trim code 4)
pulls the frequency +31.9 ppm from vtune = 0.9 V to 0 V but only -7.8 ppm to
the supply, against the specification's 10 ppm each side. The row is open.

Cause
-----

Small-signal C-V runs of the bank alone at tt (vgate 0.37 V) give a nearly
even swing, 2.1 pF down and 1.9 pF up from 4.4 pF. At the settled swing the
pull is uneven. Frequency moves less for each picofarad on the high side,
and the bank is too small to leave margin there.

Attempts
--------

Three changes were tried. The table gives the tuning bench at tt for each.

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
oscillation at xout from about 1.2 us. Both changes were reverted, since a
part that oscillates without its resonator is worse than a short tuning
range.

Next step
---------

The tuning range and the loop gain margin must be closed together. The
varactor must grow without lowering the chain's margin at ss_cold, which
needs the chain's gain above 622 MHz reduced first (see the stability row).
