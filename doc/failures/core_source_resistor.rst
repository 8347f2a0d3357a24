.. ---------------------------------------------------------------------------
.. core_source_resistor.rst   stage-1 source resistor under the drawable length
.. ---------------------------------------------------------------------------

Stage-1 source resistor under the drawable length
=================================================

Failure
-------

``signoff run signoff/core.toml`` fails its DRC check with one Magic error,
"xhrpoly resistor width < 0.35um (P+ poly.1a)", on xr1n of
netlist/gain_chain.spice (res_high_po, w = 5.73 um, l = 0.5 um).

Cause
-----

The kit's generator draws the resistor body 0.16 um shorter than l, so
l = 0.5 um gives a body of 0.34 um. Magic extracts the drawn resistor as
l = 0.5 um, so the drawing matches the schematic and only DRC fails.

Fix
---

The same resistor drawn at l = 0.51 um passed DRC, and the LVS check then
failed with "xgain/xr1n is res_high_po W=5.73 L=0.5 in the schematic and
W=5.73 L=0.51 in the layout". The netlist now gives xr1n l = 0.51 um (about
1 ohm more in 100 ohm), and the drawing follows it.
