.. ---------------------------------------------------------------------------
.. core_finger_width.rst   stage-3 fingers drawn too narrow
.. ---------------------------------------------------------------------------

Stage-3 fingers drawn too narrow
================================

Failure
-------

``signoff extract signoff/core.toml core`` on the first drawing of the
reworked circuit reported "xgain/xseg7/xmn is nfet_01v8_lvt W=18 L=0.15 in
the schematic and W=16 L=0.15 in the layout", and the same for every segment
and its pfet.

Cause
-----

The finger width is w divided by nf. Both were read from the netlist as
integers (18 and 4), so Tcl divided them as integers and drew 4 um fingers in
place of 4.5 um.

Fix
---

The width is divided as a real number. The LVS check then matched.
