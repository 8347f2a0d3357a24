.. ---------------------------------------------------------------------------
.. powerup_oscillation.rst   spurious oscillation without the resonator
.. ---------------------------------------------------------------------------

Spurious oscillation without the resonator
==========================================

Failure
-------

A larger varactor bank (11 pF of gate oxide) with vgate raised to 0.44 V met
the tuning row at tt, but the stability bench at ss_cold (``signoff sim``,
schematic) fell from 2.46 dB to 0.98 dB of gain margin. A 4 us power-up run
at ss_cold (the startup deck with the motional arm removed) then showed a
sustained 0.27 V oscillation at xout from about 1.2 us.

Cause
-----

With the motional arm removed, the chain closes a loop through Co, the load
capacitors and the package. The three stages have enough gain above 622 MHz
that this loop nearly reaches unity where its phase returns to zero. A
larger bank changes the loading of the chain, and at ss_cold the margin ran
out. A coarse sweep (200 points a decade) also stepped over the package
resonance near 8 GHz and reported a margin that was too high.

Fix
---

The larger bank and the higher vgate were reverted (see the failure note on
varactor tuning). The stability sweep was refined to 2000 points a decade so
that the package resonance is resolved. The row is still short at ss_cold
(1.76 dB against 6 dB) and is open in signoff/pending. Closing it needs the
chain's gain above the oscillation frequency reduced, for example by a pole
in stage 1 or stage 2, without losing -Re(Zc) at the stop count.
