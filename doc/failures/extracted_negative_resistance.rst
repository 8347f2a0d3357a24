.. ---------------------------------------------------------------------------
.. extracted_negative_resistance.rst   gain chain short on the extracted core
.. ---------------------------------------------------------------------------

Gain chain short of negative resistance on the extracted core
=============================================================

Failure
-------

With the stage bias that rises with temperature, the backoff bench on the
merged extraction of the kept drawing (``signoff sim
signoff/morrow_pierce.toml backoff --corner C --samples 0 -j 1``, trim code 4)
gave the figures below. The tt part stopped at 8 segments with amp_hi read
high on half of its clock edges, so it took no back-off step, and ss_hot
missed the specification's 65 ohm by 29 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - neg_re_ohm
     - hot_neg_re_ohm
     - theta at 8 segments
   * - tt
     - 8
     - 70.9
     - 65.6
     - 0.408 pi
   * - ss_hot
     - 8
     - 35.7
     - 35.7
     - 0.406 pi

Cause
-----

The figures in this section come from a hand-written AC deck, run once a
corner, which is not part of the project. It takes the bench's corner header,
the merged extraction and the schematics of the other blocks. -Re(Zc) is
taken from a 1 A injection at 622.31 MHz with the motional arm removed, as
in the backoff bench (8 segments, code 4, vtune 0.9 V). The gain margin is
taken by double injection as in the stability bench, at vtune 0 V, 8
segments and codes 0, 4 and 7. Its -Re(Zc) at tt and ss_hot equals that of
the backoff bench to 0.1 ohm.

.. list-table::
   :header-rows: 1

   * - Core netlist
     - tt (ohm)
     - ss_hot (ohm)
     - ss_cold (ohm)
     - ff_hot (ohm)
     - ff_cold (ohm)
   * - schematic
     - 89.5
     - 76.0
     - 102.8
     - 70.4
     - 81.8
   * - extracted
     - 70.9
     - 35.7
     - 33.6
     - 87.8
     - 78.0
   * - extracted, no capacitor
     - 94.8
     - 77.3
     - 104.1
     - not run
     - not run
   * - extracted, no capacitor between signal nets
     - 100.2
     - 61.4
     - 75.1
     - not run
     - not run

The extracted capacitors add about 0.085 pi of lag (theta 0.41 pi to
0.44 pi against 0.31 pi to 0.35 pi on the schematic) and take about 3 dB of
gain, most of it between n1 and n2 (2.5 dB and 9 degrees at tt). The loss
falls hardest on ss, where the chain has the least gain. The gain margin
stays near 8.4 dB, because the phase crossing moves from about 1.4 GHz down
to 1.0 GHz. Removing one group of extracted capacitors at a time gave the
ss_hot figures below.

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - ss_hot (ohm)
   * - none
     - 35.7
   * - g3n and g3p to vdd and vss (36 fF and 42 fF)
     - 48.2
   * - n2 to vdd and vss (27 fF)
     - 40.0
   * - n1 to vdd and vss (17 fF)
     - 38.9
   * - n2 to s2n and s2p
     - 38.6
   * - every capacitor on the stage-3 source nodes
     - 37.5

The stage-3 gates weigh most, because the pfet gates (8 times 18 um by
0.35 um) hang on n2 through the 1.25 pF coupling and make up most of its
capacitance. Every capacitor added there lowers the stage-2 gain and adds
lag. The trim does not re-centre theta on the drawn core (codes 0 to 7 move
it by 0.004 pi), because n2 is set by its capacitance and not by the phase
resistor. A 2 kohm resistor added from n2 to m2 brought theta at tt to
0.366 pi but lost -Re(Zc) at every corner, and a wider stage-3 nfet
(27 um) lost 5 ohm at ss_hot.

Attempts
--------

Each attempt was drawn and extracted with ``make layout extracted``. The
table gives the AC deck above and the named benches, all on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Runs and figures (extracted)
     - Outcome
   * - 1: stage-3 pfet gates held at vdd, so the segments run class A;
       segment nfet 12 um wide; segment n-leg and stage-2 source resistors
       at the shortest body that DRC allows; 1.3 kohm stage-1 load; xin MIM
       load cut by 0.66 pF; segment p-leg at l = 1.6 um
     - AC deck: 107.9, 87.7, 110.3, 83.0 and 92.1 ohm at tt, ss_hot,
       ss_cold, ff_hot and ff_cold, gain margin at least 6.97 dB. Backoff
       at tt: stop count 8, 2.99 mA settled, 107.9 ohm. Backoff at ss_hot:
       87.7 ohm
     - missed: tt takes no step, because the detected step at 8 segments
       was 13 mV against a trip near 33 mV
   * - 2: as 1 with the pfet gates coupled through 0.3 pF and the p-leg
       back at l = 2.24 um
     - AC deck: gain margin 5.6 dB at ss_cold. Backoff at tt: stop count 8,
       3.70 mA settled, 140.4 ohm. Backoff at ss_cold: 110.2 ohm
     - missed: gain margin, and tt takes no step (detected step 26 mV)
   * - 3: as 2 with a 1.05 kohm stage-1 load, both MIM loads cut by
       0.66 pF and the detector threshold re-centred
     - Backoff: 97.6, 79.0, 93.1, 89.3 and 91.2 ohm at tt, ss_hot,
       ss_cold, ff_hot and ff_cold, tt one step. Stability: 6.86, 7.97,
       6.67, 7.65 and 7.51 dB. Kick: 0.108 at tt, 0.077 at ss_cold,
       0.070 at ff_cold
     - missed: kick at tt
   * - 4: as 3 with the stage-3 self-bias resistor (xout to g3n) at
       5 kohm in place of 10 kohm
     - see Fix
     - kept

The class-A segments of attempt 1 gave the most -Re(Zc) for their gain
margin, but the swing at xout for a given motional current fell to about
0.6 of that of the class-AB chain, and the settled amplitude with it.

In attempt 3 the kick at tt left a slow swing of about 10 uV at xout
250 ns after the kick, with g3p and n2 moving with it. Single kick runs of
the worst case (vtune 0 V, 8 segments, code 0 at tt, and vdd, 7 segments,
code 7 at ss_cold) with one resistor changed gave the ratios below.

.. list-table::
   :header-rows: 1

   * - pbias to g3p (xr3b)
     - xout to g3n (xr3f)
     - tt
     - ss_cold
   * - 230 kohm (l = 79.79 um)
     - 10 kohm
     - 0.108 (kick bench)
     - 0.077 (kick bench)
   * - 57 kohm (l = 20 um)
     - 10 kohm
     - 0.047 (kick bench)
     - 0.150 (kick bench)
   * - 230 kohm
     - 5 kohm
     - 0.014
     - 0.002
   * - 57 kohm
     - 5 kohm
     - 0.027
     - 0.011

The ring is the stage-3 self-bias loop of the failure note on stage-3
self-bias ringing, made slower by the lighter pfet coupling.

Fix
---

The changes below are in netlist/gain_chain.spice, netlist/load_caps.spice
and netlist/detector.spice. The drawing follows the netlists, and the core
area is 96,763 um2.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - xc3p, n2 to the stage-3 pfet gates
     - 1.25 pF (25 x 25 um)
     - 0.3 pF (12 x 12 um)
   * - xr3f, xout to g3n
     - 10 kohm
     - 5 kohm
   * - xmn, stage-3 segment nfet
     - w = 18 um
     - w = 12 um
   * - xrn, segment n-leg resistor
     - l = 1.36 um (166 ohm)
     - l = 0.51 um (62 ohm)
   * - xr2n, stage-2 source resistor
     - l = 0.8 um (60 ohm)
     - l = 0.51 um (about 40 ohm)
   * - xr1f, stage-1 load and self-bias
     - 1 kohm
     - 1.05 kohm
   * - xin_load and xout_load
     - 3.83 pF
     - 3.17 pF
   * - xrthreshold, detector threshold
     - l = 9.9 um (1.8 kohm)
     - l = 7.1 um (1.3 kohm)

The pfet gates now take about half of the stage-2 swing, which keeps the
segments class AB for amplitude while most of their capacitance leaves n2.
The threshold follows the rule of the architecture, midway between the tt
settled amplitudes of 8 and 7 segments. At tt these are 4.38 mA and
3.71 mA, and comparator decision runs of the backoff bench with the hold
nodes printed gave detected steps of 25.9 mV and 20.8 mV. The comparator
trips near 23.8 mV, 0.5 mV above the midpoint.

The table gives the benches on the extracted core with the stage bias as
merged (``signoff sim signoff/morrow_pierce.toml BENCH --corner C --samples
0 -j 1``, trim code 4 for backoff and tuning, one run a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop count
     - neg_re_ohm
     - hot_neg_re_ohm
     - gain_margin_db
     - late_ratio
     - ppm_each_side
   * - tt
     - 7
     - 90.9
     - 80.5
     - 7.31
     - 0.013
     - 20.1
   * - ss_hot
     - 8
     - 73.8
     - 73.8
     - 8.36
     - 0.012
     - 20.1
   * - ss_cold
     - 8
     - 105.1
     - 73.8
     - 6.91
     - 0.009
     - 20.9
   * - ff_hot
     - 7
     - 80.5
     - 80.5
     - 8.19
     - 0.001
     - 21.2
   * - ff_cold
     - 7
     - 85.9
     - 80.5
     - 7.64
     - 0.001
     - 21.3

The current bench at tt gives 4.50 mA of core current and 4.84 mA in all.
The stability runs first grew to 8 GB each on the extracted core and were
stopped by the kernel, until the bench destroyed each plot once written.

Next step
---------

The rows of the table are met on the extracted core at every corner, but
not every back-off rule of the architecture. The count below the stop
count gives 54.9 ohm at ss_hot and 78.6 ohm at ss_cold against 80 ohm, and
the floor count the same against 70 ohm. These corners stop at 8 segments,
so the figures matter only with a comparator offset of one step. With an
earlier stage bias, amp_hi at tt read high on only 4 of 6 clock edges at
8 segments; with the merged bias it read high on every edge. The whole circuit takes its one step at tt
and holds at every corner (system bench, one run a corner).
