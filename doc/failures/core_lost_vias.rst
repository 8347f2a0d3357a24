.. ---------------------------------------------------------------------------
.. core_lost_vias.rst   vias of the drawn core lost to rounding
.. ---------------------------------------------------------------------------

Vias of the drawn core lost to rounding
=======================================

Failure
-------

After the resistors of the core were laid on their side, the LVS check of
``signoff run signoff/core.toml --only lvs`` failed. The layout had 81 nets
against 75 in the schematic, and pbias, vtune and n2 each lacked one
resistor end.

Cause
-----

Each via was painted as a box from its centre plus and minus half its size,
with both edges rounded to the 5 nm grid on their own. For some centres the
two roundings went opposite ways, so a 0.26 um via1 came out 0.255 um wide.
Magic writes no cut into a via area smaller than one cut and its surround,
so the pin pad stayed apart from the resistor contact with no DRC error.

Fix
---

The centre is snapped to the grid first and the half size is added in grid
units, so every via keeps its drawn size. The LVS check then matched, with
98 devices and 18 ports.
