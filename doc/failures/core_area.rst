.. ---------------------------------------------------------------------------
.. core_area.rst   drawn core over its area budget
.. ---------------------------------------------------------------------------

Drawn core over its area budget
===============================

Failure
-------

The drawing of the core (``signoff run signoff/core.toml``, drawn from
layout/core.tcl with the sizes of netlist/gain_chain.spice and
netlist/varactor.spice) measures 283,635 um2 against the 100,000 um2 of the
area row. Every other check of that configuration passes, the LVS match and
both DRC decks included.

Cause
-----

Each of the four varactor capacitors (the DC block and the return capacitor
of both banks) is 91 pF, drawn as 50 units of 30 um by 30 um. The kit's
generator places the units of an array at 33.06 um by 31.6 um, so the four
arrays take 209,000 um2 on their own. The gain chain, the trim, both pfet
banks and their wiring take the rest.

Attempts
--------

The drawing reads the unit count from the netlist, so the count decides the
area. The table gives the bounding box of the GDS that layout/core.tcl drew
with the count of every varactor capacitor changed in a scratch copy of
netlist/varactor.spice, all else as in the project. With 10 units the LVS
check and both DRC decks of ``signoff run signoff/core.toml --only lvs,drc``
passed on that copy as well.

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

At most 10 units (about 18 pF) in each capacitor fit the budget at the present
drawing density, which spaces the tracks of the gain chain 1.4 um apart (see
the failure note on the negative resistance of the extracted core). The
capacitors must shrink, by a smaller block ratio or by MIM capacitors stacked
on two metal levels, before the area row can pass. The drawing places
cap_mim_m3_1 units only, so a stacked capacitor needs its second level added
to layout/core.tcl.
