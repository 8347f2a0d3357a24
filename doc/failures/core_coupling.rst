.. ---------------------------------------------------------------------------
.. core_coupling.rst   extracted core loses its negative resistance
.. ---------------------------------------------------------------------------

Extracted core loses its negative resistance
============================================

Failure
-------

With the first drawing of the core extracted, the backoff bench at tt
stopped with "every point is below Rs = 12.89, so there is no start-up
margin". The run used a scratch copy of the project whose
benches/lib/oscbench.tcl probed the extracted name of g3n (see below). A small-signal run of the whole circuit at tt (8
segments, trim code 4, vtune 0.9 V, motional arm removed, a 1 A AC current
across the resonator terminals as in the small-signal run of
benches/lib/oscbench.tcl) gave -Re(Zc) = 96.2 ohm on the schematic and
-20.0 ohm on the first drawing of the core. Both runs were made with
``signoff sim`` from a scratch configuration outside the project.

Cause
-----

The coupling capacitance between signal nets of the gain chain. The same
small-signal deck was run on edited copies of the extracted netlist of the
first drawing:

.. list-table::
   :header-rows: 1

   * - Extracted capacitors kept
     - -Re(Zc) (ohm)
   * - all
     - -20.0
   * - none
     - 104.4
   * - those to vdd and vss only
     - 119.1
   * - all, couplings between signal nets scaled by 0.25
     - 4.8
   * - no coupling in the gain chain
     - 81.3
   * - no coupling in the gain chain but n1 to xout (16 fF)
     - 47.5
   * - no coupling in the gain chain but g3n to xout (78 fF)
     - 36.9
   * - no coupling in the gain chain but n2 to xin (25 fF)
     - 61.1

A few femtofarads from a later stage back to an earlier one move the loop
phase enough to take most of -Re(Zc). The trim does not bring it back: on
the drawing that gave -2.5 ohm at code 4 below, code 0 gave -16.8 ohm and
code 7 gave -11.2 ohm.

Attempts
--------

The changes were tried in the order of the table below, each on the drawing
above it, and those marked "not kept" were undone. The table gives the
small-signal run at tt for each drawing.

.. list-table::
   :header-rows: 1

   * - Drawing
     - -Re(Zc) (ohm)
   * - first drawing
     - -20.0
   * - track and trunk pitch 1.4 um in place of 0.7 um (not kept)
     - -23.6
   * - one gate bar and one gate stub for units that share their gate
     - -21.3
   * - trunks over the rows near their pins, clear of the capacitors
     - -11.9
   * - tracks and trunks of different stages kept apart
     - -9.9
   * - stages 1 and 2 drawn in one piece each, not interleaved
     - -4.3
   * - nets with the most pins on the tracks next to the devices
     - -2.5
   * - track pitch 1.4 um, trunk pitch kept at 0.7 um
     - 8.8
   * - 2 um beside each MIM capacitor (not kept)
     - 3.9
   * - a drain or source net common to a group strapped along the top of
       its strips and dropped once at the left
     - 15.8
   * - drain and source both strapped (not kept)
     - 8.4
   * - the strap dropped at the right end, away from the gate stub
     - 17.8
   * - the nets of the stages first on the tracks next to the devices (not
       kept)
     - 13.3

On the kept drawing (17.8 ohm at code 4) the trim gives 7.7 ohm at code 0
and -3.3 ohm at code 7. The couplings between signal nets scaled by 0.5
give 65.6 ohm and by 0.25 give 92.0 ohm, and the capacitors to vdd and vss
alone give 127.9 ohm. The largest couplings left are between the stage-3
gates and xout (g3n 11.0 fF, g3p 6.4 fF) and from xin to n2 and g3n (5.3 fF
and 4.8 fF). One stage-3 finger (w = 5 um) extracted alone has 0.83 fF
between its source and drain strips and 0.08 fF between its gate and drain,
so part of this coupling comes with the devices. The row stays open: the
gain chain needs margin against some tens of femtofarads of coupling, or the
core a drawing with shields between the stages.

Bench names
-----------

Once core has its layout key, signoff simulates the extracted netlist, in
which the inner nets are named xgain_g3n where the schematic has
xgain.g3n. benches/lib/oscbench.tcl probes v(xdut.xcore.xgain.g3n) and
stopped the pushing bench with "no such vector". In the scratch copy, a
probe name read from the netlist (xgain_g3n when it is there) let the
describing-function runs of pushing and backoff go through. benches/startup.sp
and benches/startup_post.tcl name the same nets and stopped the same way.
