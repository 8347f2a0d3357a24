.. ---------------------------------------------------------------------------
.. core_coupling.rst   extracted core loses its negative resistance
.. ---------------------------------------------------------------------------

Extracted core loses its negative resistance
============================================

Failure
-------

First circuit
~~~~~~~~~~~~~

With the first drawing of the core extracted, the backoff bench at tt
stopped with "every point is below Rs = 12.89, so there is no start-up
margin". The run used a scratch copy of the project whose
benches/lib/oscbench.tcl probed the extracted name of g3n (see below). A small-signal run of the whole circuit at tt (8
segments, trim code 4, vtune 0.9 V, motional arm removed, a 1 A AC current
across the resonator terminals as in the small-signal run of
benches/lib/oscbench.tcl) gave -Re(Zc) = 96.2 ohm on the schematic and
-20.0 ohm on the first drawing of the core. Both runs were made with
``signoff sim`` from a scratch configuration outside the project.

Reworked circuit
~~~~~~~~~~~~~~~~

The reworked gain chain and varactor (phase resistor into m2, transmission
gate trims, stacked MIM capacitors) were drawn anew. The small-signal run of
the whole circuit at tt (8 segments, trim code 4, vtune 0.9 V, motional arm
removed, 1 A AC across the resonator terminals) gave -Re(Zc) = 93.5 ohm on
the schematic without its wire estimates and 71.9 ohm on the first drawing,
both from ``signoff sim`` of a scratch configuration outside the project. The
same run at the other corners gave the figures of the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ohm)
     - First drawing, extracted (ohm)
   * - tt
     - 93.5
     - 71.9
   * - ss_hot
     - 83.7
     - 20.6
   * - ss_cold
     - 95.2
     - 75.9
   * - ff_hot
     - 88.4
     - 61.1
   * - ff_cold
     - 62.0
     - 118.3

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

In the first drawing of the reworked circuit the couplings between signal
nets again take the most. The same small-signal run at tt on edited copies
of its extracted netlist gave the figures below.

.. list-table::
   :header-rows: 1

   * - Extracted capacitors kept
     - -Re(Zc) (ohm)
   * - all
     - 71.9
   * - those to vdd and vss only
     - 105.9
   * - all, couplings between signal nets scaled by 0.5
     - 93.3
   * - no coupling between nets of the gain chain, xin and xout
     - 99.1
   * - no coupling to a varactor net
     - 81.3
   * - no coupling to m2, t0, t1 or t2
     - 79.6
   * - no coupling from g3n, g3p or xout to an earlier net of the gain chain
     - 79.2
   * - all but m2 to n2 (15.8 fF)
     - 77.1
   * - all but the varactor gate to its return node (0.30 pF and 0.33 pF)
     - 78.9
   * - all but g3n and g3p to n2 (71 fF and 56 fF, beside the coupling
       capacitors)
     - 71.6

On the kept drawing (72.7 ohm) the same run with one coupling removed at a
time moved the figure by less than 0.7 ohm for each of the largest ones
(xin to the gate and the return of its bank, xin to g1p, m2 to t1 and t2,
g3n to g3p), and by 2.6 ohm and 3.2 ohm for n2 to s2n (15.9 fF) and n2 to
s2p (13.6 fF), which lie mostly between the drain and source strips of the
stage-2 fingers. The trim codes 0 to 7 gave 69.6 to 74.6 ohm at 8 segments
and 49.5 to 53.6 ohm at 7 segments. The loss is spread over many couplings,
so no single change of the drawing recovers it.

The gate-to-return coupling of each bank comes with its 357 pfet fingers,
and the m2-to-t couplings with the fingers of the trim switches, so part of
the loss is in the devices rather than in the wiring.

Attempts
--------

First circuit
~~~~~~~~~~~~~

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
so part of this coupling comes with the devices.

Reworked circuit
~~~~~~~~~~~~~~~~

The drawings below were tried in this order, each on the kept drawing above
it. Each figure is the small-signal run at tt on the extracted layout, made
with ``signoff sim`` of the scratch configuration, and each area is the
bounding box that ``make layout`` printed.

.. list-table::
   :header-rows: 1

   * - Drawing
     - -Re(Zc) (ohm)
     - Area (um2)
   * - first drawing of the reworked circuit
     - 71.9
     - 97,874
   * - m2 a group of its own for tracks and trunks (not kept)
     - 70.6
     - 100,357
   * - channel tracks 0.3 um wide in place of 0.4 um (not kept)
     - 73.2
     - 97,874
   * - m2 and n2 never on neighbouring tracks
     - 73.7
     - 98,041
   * - the m2 decoupling moved to the varactor group (not kept)
     - 64.8
     - 103,606
   * - tracks back to 0.4 um, m2 and n2 still apart (kept)
     - 72.7
     - 98,041

The 0.3 um tracks were undone because the via2 pads, 0.4 um wide, stood out
of them, and two pads 0.1 um apart on one track left a notch that both DRC
decks refused (met3.2).

Every kept figure is above the 65 ohm of the specification at 8 segments and tt,
but the backoff bench, which stops at 7 segments, misses it on the extracted
core (see the table of section Bench names). Each change of the floorplan
moves many couplings at once, and the area budget leaves about 2,000 um2 for
shields or wider spacing.

Bench names
-----------

Once core has its layout key, signoff simulates the extracted netlist, in
which the inner nets are named xgain_g3n where the schematic has
xgain.g3n. benches/lib/oscbench.tcl now reads the name of g3n from the
netlist that the bench simulates. benches/startup.sp probes each inner net
through a B source that adds its schematic and its extracted name, and
benches/startup_post.tcl reads those probes. The startup bench at tt gave
a bias error of 0.963 mV on the schematic, with the deck before and after the
change, and 0.952 mV on the extracted core.

The table gives the backoff bench (``signoff sim signoff/morrow_pierce.toml
backoff --corner tt --samples 0 -j 1``) on the schematic and on the merged
extraction that make extracted writes. Run times are wall-clock times on a
machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Netlist of the core
     - Stop count
     - neg_re_ohm
     - hot_neg_re_ohm
     - Run time (s)
   * - schematic
     - 7
     - 93.1
     - 86.9
     - 68
   * - first drawing, Magic's extraction as signoff writes it
     - 7
     - 51.5
     - 28.1
     - 764
   * - first drawing, merged extraction
     - 7
     - 51.6
     - 28.0
     - 102
   * - kept drawing, merged extraction
     - 7
     - 52.1
     - 28.5
     - 93

The merged extraction agrees with Magic's own within 0.1 ohm and runs eight
times faster, because the parallel fingers (the 714 of the varactor banks
among them) become single instances with m and mult, 212 device lines in
place of 1,042. On the extracted core the bench misses the
neg_re row (65 ohm) and the hot_hold row (65 ohm) at tt. The row stays open.
