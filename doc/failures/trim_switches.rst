.. ---------------------------------------------------------------------------
.. trim_switches.rst   phase trim switches open at ss_cold
.. ---------------------------------------------------------------------------

Phase trim switches open at ss_cold
===================================

Failure
-------

The trim branches of the phase resistor are switched by lvt nfets whose
gates take the trim bits at vdd. An operating point of the first circuit at
ss_cold (1.62 V, code 7, motional arm removed) gave the switch of the
22.7 kohm branch a gate-source voltage of 0.747 V against a threshold of
0.80 V, which its source near 0.87 V raises by body effect. Its on-resistance
was 17.4 kohm, 77% of the branch, against the 5% that the architecture asks
at every corner. The trim code therefore did almost nothing at the slow
corners. The first rework of the gain chain, whose phase resistor ends at
m2 near 0.93 V, left the 22.5 kohm branch with 40 kohm of switch.

Attempts
--------

The table gives the switch of the widest branch at ss_cold, code 7, from
operating points of the gain chain in the stability bench's fixture.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Node voltage
     - Switch against branch
     - Outcome
   * - stage-2 gate AC-coupled and self-biased from m2, so m2 sits at the
       nfet gate level, 8 um nfet with an 8 um pfet
     - 0.84 V
     - 1.84 kohm, 8.2% of 22.5 kohm
     - not kept, it cost about 5 ohm of -Re(Zc) at the hot corners at equal
       gain margin
   * - transmission gates, lvt nfet 10, 20 and 40 um with lvt pfet 14, 28
       and 56 um, each pfet gate from its own inverter on the trim bit
     - 0.93 V
     - 326 ohm, 4.3% of 7.5 kohm (1.31 kohm, 4.4% of 30 kohm)
     - kept

Fix
---

Each branch now has a transmission gate. The pfet conducts well at the
node's voltage, where the nfet is nearly off at ss_cold, and the nfet
carries the branch at the fast corners. The phase resistor was redrawn at
the same time as 7.5 kohm with branches of 30, 15 and 7.5 kohm, so that code
4 keeps 3.75 kohm and the codes span 2.73 kohm to 7.5 kohm.
