.. ---------------------------------------------------------------------------
.. core_area.rst   drawn core over its area budget
.. ---------------------------------------------------------------------------

Drawn core over its area budget
===============================

Failure
-------

The first drawing of the core (``signoff run signoff/core.toml``, drawn from
layout/core.tcl with the sizes of netlist/gain_chain.spice and
netlist/varactor.spice) measured 283,635 um2 against the 100,000 um2 of the
area row. Every other check of that configuration passed, the LVS match and
both DRC decks included.

The first drawing of the reworked circuit, with the varactor capacitors
stacked on metal3 and metal4, measured 114,309 um2 in the same run.

Cause
-----

In the first circuit each of the four varactor capacitors (the DC block and
the return capacitor of both banks) was 91 pF, drawn as 50 units of 30 um by
30 um. The kit's generator places the units of an array at 33.06 um by
31.6 um, so the four arrays took 209,000 um2 on their own.

The reworked varactor has four capacitors of 12 stacked units each, which
take about 50,000 um2. The rest of the core is drawn in rows of devices, each
with a channel of metal3 tracks below it, and those channels took about half
of the remaining area.

Attempts
--------

The table below gives the drawings of the first circuit. Each figure is the
bounding box of the GDS that layout/core.tcl drew with the unit count of
every varactor capacitor changed in a scratch copy of netlist/varactor.spice.
With 10 units the LVS check and both DRC decks of
``signoff run signoff/core.toml --only lvs,drc`` passed on that copy as well.

.. list-table::
   :header-rows: 1

   * - Units in each capacitor
     - Core area (um2)
   * - 50
     - 283,635
   * - 20
     - 143,182
   * - 16
     - 127,252
   * - 14
     - 119,537
   * - 12
     - 101,615
   * - 10
     - 93,759
   * - 8
     - 90,531

The drawings of the reworked circuit were changed in the order of the table
below, each on the drawing above it. Every figure is the bounding box that
``make layout`` printed for the drawn layout, except the rows that name
``signoff run signoff/core.toml``, which give its area figure.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Core area (um2)
   * - stacked arrays laid over the kit's metal3 arrays
     - 114,309
   * - stacked units drawn by the script, capm2 shifted 2 um
     - 113,875
   * - tracks at 0.7 um pitch in the channels that carry no inner net of
       the gain chain, segment switches with their fingers together
     - 108,151
   * - each item packed into the first row with room for it, varactor
       pfets in units of 45 fingers in place of 64
     - 108,509
   * - capm2 shifted 0.8 um, units at a pitch of 30.9 um
     - 104,096
   * - 0.8 um less margin below and 0.7 um less above each array
     - 103,262
   * - tracks of the gain-chain channels at 1.2 um pitch in place of 1.4 um
     - 100,928
   * - varactor pfets in units of 60 fingers in place of 45
     - 99,635
   * - enable inverters of stage 3 drawn beside the enable switches
     - 97,874
   * - the same drawing in ``signoff run signoff/core.toml``
     - 97,902
   * - m2 and n2 never on neighbouring tracks (see the failure note on the
       negative resistance of the extracted core)
     - 98,041
   * - the same drawing in ``signoff run signoff/core.toml``
     - 98,069

Fix
---

The kept drawing measures 98,069 um2, 2% under the budget. A drawing that
adds shields or wider spacing to the gain chain has little room left, and
the channels are where the area would have to come from.
