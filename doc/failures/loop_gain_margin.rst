.. ---------------------------------------------------------------------------
.. loop_gain_margin.rst   sustaining loop too close to oscillation
.. ---------------------------------------------------------------------------

Sustaining loop too close to oscillation
========================================

Failure
-------

The stability bench at ss_cold (``signoff sim``, schematic) gave 0.35 dB of
gain margin at vtune = 0 V, 8 segments and trim code 0, with the phase
crossing at 760 MHz, and 1.76 dB at vtune = 0.9 V, against the
specification's 6 dB. The kick bench gave 0.103 at ss_cold against 0.1.

Cause
-----

The loop was split by stage in an AC deck copied from the stability bench
(ss_cold, vtune = 0 V, 8 segments, code 0). From 622 MHz to 1 GHz the loop
lost 39 degrees of phase and only 7.8 dB of gain, and stage 1 alone lost 28
degrees while its gain rose from 7.3 dB at 100 MHz to 13.7 dB at 700 MHz.
The phase resistor was then the feedback resistor of stage 2, from n2 to n1.
Stage 2 lags by about 70 degrees at 622 MHz, so the current that the resistor
draws from n1, (1 - A2) / R, is inductive, and it resonated with the
capacitance of n1 near the oscillation frequency. The loop therefore kept its
gain up to the frequency where its phase returned to zero.

Attempts
--------

The table gives each attempt with its worst gain margin and the -Re(Zc)
that limited it. "AC deck" marks figures from the deck above, whose -Re(Zc)
comes from a 1 A injection at 622.31 MHz as in the backoff bench. The other
figures are from ``signoff sim`` runs of the named bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain margin
     - Limit met by -Re(Zc)
     - Outcome
   * - phase resistor cut from 4.4 to 3.0 kohm in a copy of the first
       circuit
     - 3.9 dB, ss_cold (AC deck)
     - 60 ohm at 6 segments, ss_cold (AC deck)
     - not kept
   * - phase resistor as the stage-2 load into a decoupled node, 20 kohm
       self-bias return, stage 1 at 1.01 mA with a 450 ohm load, stage 2 at
       560 uA
     - 6.61 dB, ss_cold (stability)
     - 61.9 ohm at the stop count, ss_hot (backoff), and 5.39 mA of core
       current with all segments on at tt (current)
     - not kept
   * - as above with stage 1 at 450 uA, a 1 kohm load and a 2 pF source
       bypass, stage 2 at 900 uA with its pfet gate decoupled and L of
       0.2 um, a 4.5 kohm phase resistor, 270 uA segments
     - 6.36 dB, ff_cold (stability)
     - 67.9 ohm at the stop count, ff_hot (backoff)
     - kept

Fix
---

The phase resistor now loads stage 2 into the decoupled node m2, and stage 2
self-biases from m2 to n1 through 20 kohm, so n1 sees no inductive load.
Stage 1 has a 1 kohm load, and its source bypass puts a zero near 0.8 GHz.
The phase advance near the crossing gave about 3 dB of margin in the AC
deck. Stage 2 drives its nfet only,
because the AC-coupled pfet gate was most of the load on n1, and its nfet is
0.2 um long, because the output resistance of a 0.15 um device set the stage-2
pole and spread theta over the process corners. The segments were cut to
270 uA, which holds the core current with all segments on at tt to 4.84 mA
(current bench).

The stability bench now gives 7.47 dB at tt, 7.23 dB at ss_cold, 9.20 dB at
ss_hot, 6.36 dB at ff_cold and 8.13 dB at ff_hot, each worst at vtune = 0 V
and 8 segments. The
kick bench gives 0.018 at ss_cold and 0.007 at ff_cold. At ff_cold the
varactor raises the loop gain about 5 dB from vtune = 0.9 V to 0 V (1.5 dB at
ss_cold), so that case sets how much gain the chain may have. The -Re(Zc)
left at the hot corners is in the failure note on hot-corner negative
resistance.

Outcome
-------

On the extracted core, with the gain chain reworked for the drawn
parasitics, the stability bench gives 7.31 dB (tt), 8.36 dB (ss_hot),
6.91 dB (ss_cold), 8.19 dB (ff_hot) and 7.64 dB (ff_cold), one
``signoff sim`` run a corner. At the crossings of the ranges, ss at 1.98 V
and -30 C gives 5.92 dB and ff devices with high resistors and capacitors
at -30 C give 5.83 dB, listed as corner_crossings.
