.. ---------------------------------------------------------------------------
.. core_wire_estimates.rst   wire estimates in the drawn core's schematic
.. ---------------------------------------------------------------------------

Wire estimates in the drawn core's schematic
============================================

Failure
-------

After the merge of the reworked circuit, the LVS check of
``signoff run signoff/core.toml`` failed with "the schematic holds ideal
elements, which can't be drawn: xgain/cw1, xgain/cw2, xgain/cwm, xgain/cw3n,
xgain/cw3p and 8 more".

Cause
-----

The reworked netlist/gain_chain.spice and netlist/varactor.spice carry their
wire estimates again (cw1 to cwo, cwire_node, cwire_gate) and an estimate of
the block plate to substrate (cplate_block). A drawn block loses its
estimates, because the extraction replaces them.

Fix
---

The estimates were removed from both netlists, and no device was changed.
The LVS check then matched. The small-signal -Re(Zc) of the schematic
without them is given in the failure note on the negative resistance of the
extracted core.
