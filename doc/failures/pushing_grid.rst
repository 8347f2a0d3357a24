.. ---------------------------------------------------------------------------
.. pushing_grid.rst   pushing read on a coarse amplitude grid
.. ---------------------------------------------------------------------------

Pushing read on a coarse amplitude grid
=======================================

Failure
-------

The pushing bench gave 24.7 ppm/V at ss_hot on commit a63e7bc, against the
specification's 25 ppm/V. It took the reactance at 1.62 V from the back-off
walk, interpolated linearly between 4.0 mA and 5.5 mA of its 2.5 mA to
10 mA grid, and held each level 0.25 us. The reactance curves across that
span by 3.1 to 5.7 ohm/mA, and 25 ppm/V is 2.49 ohm between the two
supplies, so the grid alone moved the figure by more than its margin.
Read on levels 0.4 mA apart around the settled amplitude, with the slow
bias nodes settled, the same circuit gave 25.5 ppm/V to 26.2 ppm/V.

Cause
-----

At a fixed drive the reactance at ss_hot moved 4.3 ohm between the two
supplies, and the rise of the settled amplitude with the supply took back
only about 1.8 ohm of it. The chain's phase shifted 1.87 degrees between the
supplies, because the stage-2 pfet sat near triode at 1.62 V and 85 C and
its output conductance set the lag at n2.

Fix
---

The bench now reads the settled reactance at each supply again on four
levels 6% apart around the settled amplitude of the coarse run, the first
held 1 us and the others 0.5 us. On a63e7bc's circuit this bench gives
26.1 ppm/V at ss_hot (``signoff sim``, extracted core), so the row shows the
miss.

The chain that the failure note on the negative resistance at the crossings
describes gives the stage-2 pfet its headroom at 1.62 V, and its pbias leg
falls slightly with the supply. This bench then gives 21.5 ppm/V at ss_hot,
21.8 ppm/V at ss_cold, 0.96 ppm/V at tt, 7.0 ppm/V at ff_hot and
5.4 ppm/V at ff_cold (``signoff sim``, one run a corner, extracted core).
The fine read makes the bench take about 6 minutes a corner in place of
2.5.
