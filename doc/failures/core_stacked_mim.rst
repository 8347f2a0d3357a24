.. ---------------------------------------------------------------------------
.. core_stacked_mim.rst   stacked MIM arrays of the varactor
.. ---------------------------------------------------------------------------

Stacked MIM arrays of the varactor
==================================

Failure
-------

The DC block and the return capacitor of each varactor bank are 12 units of
30 um by 30 um on metal3 with 12 more on metal4 above them. The first drawing
laid capm2, its contact and a metal5 sheet over the arrays that the kit's
generator draws for cap_mim_m3_1. ``signoff run signoff/core.toml --only
drc,lvs`` gave 7,348 Magic errors of cap2m.11 (MiM2 cap spacing to unrelated
metal4), and before that the LVS check found the metal5 plates of every
array on a net of their own.

Cause
-----

The generator fills each capm with its contact, so the capm2 stood over the
contact and not over plain metal4. Magic takes the contact edges under the
capm2 as unrelated metal4, and its full rules refuse a capm2 contact that
crosses a capm contact (cap2m.8). The metal5 sheet was tied to the metal3
plate through a via4 area of 0.8 um, in which Magic writes no cut, because a
via4 area needs the cut and its 0.19 um surround (1.18 um).

Fix
---

layout/core.tcl draws the stacked units itself. The capm contact is a
0.4 um strip at the left edge of each capm, and the capm2 is shifted 0.8 um
to the right, clear of it. The metal3 and metal4 plates are one sheet each,
the metal5 plates one sheet, tied to the metal3 plate through a 1.18 um via4
area and a via3 at the right end, 1.4 um clear of the capm2. Both DRC decks
and the LVS check then passed on the arrays, with 12 units of each model in
each capacitor.
