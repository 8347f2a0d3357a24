.. ---------------------------------------------------------------------------
.. vgate_loop_ringing.rst   low-frequency crossing through the vgate follower
.. ---------------------------------------------------------------------------

Low-frequency crossing through the vgate follower
=================================================

Failure
-------

The first cut of the low-impedance varactor gate bias (flipped follower on
vgate, 0.8 pF on vgate, 2.4 kohm gate resistors into 1.8 pF filter
capacitors) gave a gain margin of -51.6 dB at ss_cold in the stability bench
(``signoff sim``, schematic). The worst case was vtune = 0.9 V, 4 segments,
trim code 7, with the loop phase crossing zero at 41 MHz. Every case at
vtune = 0 V and 0.9 V crossed between 41 MHz and 52 MHz. The cases at
vtune = vdd kept 6.2 dB to 7.2 dB.

Cause
-----

The follower holds vgate near 100 ohm below 1 MHz, but its loop gain falls
above that and its output turns inductive, with a peak near 1.1 kohm at
22 MHz. With the filter capacitors of both banks it forms a resonance near
40 MHz. That resonance couples xout to xin through the two gate networks,
in parallel with Co, where the chain still has more than 20 dB of gain. At
vtune = vdd the banks are inverted and shunt the gates to the return nodes,
which is why those cases were clean.

Fix
---

A series RC on vgate (500 ohm and 18 pF) holds vgate resistive near
40 MHz. Short runs of the stability deck at ss_cold, with a 400 points a
decade grid from 10 MHz to 3 GHz, were used to pick the remedy.

.. list-table::
   :header-rows: 1

   * - vgate load
     - Margin, 0.9 V, 4 segments, code 7
     - Margin, 0 V, 8 segments, code 0
   * - 0.8 pF (first cut)
     - -53.9 dB at 41 MHz
     - -38.5 dB at 52 MHz
   * - 1 uF ideal capacitor (reference only)
     - 8.6 dB at 848 MHz
     - 1.3 dB at 783 MHz
   * - 0.8 pF and 10 pF
     - 8.6 dB at 848 MHz
     - 1.3 dB at 783 MHz
   * - 0.8 pF and 500 ohm in series with 20 pF
     - 8.6 dB at 848 MHz
     - 1.3 dB at 783 MHz

Every damped load removes the crossing. The series RC was kept because it
gave the lowest impedance peak of the follower (640 ohm against 1.07 kohm
with 10 pF, ss_cold). The full stability bench at ss_cold then gave 1.32 dB,
worst at vtune = 0 V, 8 segments, code 0 (763 MHz), against 0.35 dB before
the new bias.

A second issue of the same loop was met on the way. At ff_hot the follower
device xmnf sat at the edge of saturation (0.22 V across it), so the loop
had little gain and vgate was near 640 ohm at 1 kHz. xmnf was made wider
and longer (w=16, l=2) and the pull-down xmns narrower, which lifts the
fold node to about 1 V and gave 95 ohm at 1 kHz in the same run.
