.. ---------------------------------------------------------------------------
.. system_runtime.rst   whole-circuit run time
.. ---------------------------------------------------------------------------

Whole-circuit run time
======================

Failure
-------

The system bench (schematic, with the back-off logic co-simulated in Icarus)
took 93 minutes at tt and up to 98 minutes at ff_cold in a full signoff run
with its five corners side by side on 8 cores. The whole signoff run took
2 hours 20 minutes, against 30 minutes on 8 cores and 180 CPU minutes in
all.

Cause
-----

The run must reach the decision after the last back-off step and then
3.5 envelope time constants, about 20 us of a 622 MHz carrier at every
corner, because the envelope time constant is 4 us to 5.5 us (2 Ls over
Rs, 5.5 us, for a hard limiter). Three things made each time point slow.

- The detector held 91 of about 200 transistors, 60 of them in stacked
  current sources and mirror units.
- Eight kit buffers (sky130_fd_sc_hd__buf_2) drove the segment pins. They
  held 48 of the 163 transistors of the run and switch once in it.
- ngspice took its default thread count when a command bench ran it from
  the project's root, because .spiceinit is read from the working folder
  only. Eight runs side by side then loaded the machine several times over.

Fix
---

The detector's stacked sources became single long devices (32
transistors in all), the segment pins are driven through 100 ohm with
100 ps edges as in every other bench, and the command benches run ngspice
in their run folder. A whole-circuit time point now takes about 1.0 ms
with every core busy (a 0.5 us run at tt, schematic).

The drawn core made each time point dearer again. A 0.4 us run of the
whole circuit at tt took 0.83 ms a point with the schematic core and
0.99 ms with the merged extraction of the drawn core, on a lightly loaded
machine. The same short run with one block replaced at a time puts about
0.15 ms a point in the logic co-simulation, 0.15 ms in the detector and
0.06 ms in the buffer. ngspice's reltol at 2e-3 saved nothing. The
whole-circuit run at tt with the extracted core and 25 ps steps took 814 s
of analysis for 862,000 points.

The maximum time step was then compared again. The same 4.5 us of the
whole circuit at tt (extracted core, all segments on, started at the
describing-function amplitude of 3.93 mA) was run at three steps on a
lightly loaded machine.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Motional current at 1.5 us
     - at 3.5 us
     - at 4.4 us
     - Error at 4.4 us
     - Points
     - Run time
   * - 10 ps (reference)
     - 3.906 mA
     - 3.780 mA
     - 3.735 mA
     - 0
     - 451,093
     - 351 s
   * - 25 ps
     - 3.890 mA
     - 3.750 mA
     - 3.701 mA
     - -0.9%
     - 186,706
     - 154 s
   * - 40 ps
     - 3.864 mA
     - 3.700 mA
     - 3.643 mA
     - -2.5%
     - 129,401
     - 118 s

The system bench now runs at 40 ps. Its rows judge whether the logic takes
its step and whether the amplitude holds above 0.7 of its start, and a
2.5% low envelope moves neither unless the settled amplitude sits within
2.5% of the detector threshold, which is inside the comparator offset
budget anyway. The describing-function benches, which give neg_re, keep
their own steps.

Result
------

In the CI run of 2026-12-25 (commit 465b5b6, extracted core, every core
busy) the system bench took 12.1 minutes at tt and 17.0 minutes at
ss_cold, whose envelope time constant is 7.5 us, and the whole .ci/run
took 24.3 minutes and 167 CPU minutes. Alone on an idle machine the run at
tt took 719 s (653 s of analysis for 590,288 points), so a point costs
about 1.1 ms whether or not the machine is busy. The aim of under 10
minutes for one corner alone is not met. The logic co-simulation and the
detector, about 0.3 ms a point together, are what is left to cut.

Earlier comparison
------------------

Before the core was drawn, the same 4.5 us of the whole circuit at tt
(schematic, all segments on, started at 4.70 mA) was run at four steps. Trapezoidal steps lower the envelope by about the square of
the step, and the error grows over the run.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Motional current at 1.5 us
     - at 3.5 us
     - at 4.4 us
     - Error at 4.4 us
     - Run time, machine busy
   * - 10 ps (reference)
     - 4.621 mA
     - 4.506 mA
     - 4.472 mA
     - 0
     - 414 s
   * - 25 ps
     - 4.603 mA
     - 4.473 mA
     - 4.435 mA
     - -0.8%
     - 196 s
   * - 40 ps
     - 4.573 mA
     - 4.420 mA
     - 4.375 mA
     - -2.2%
     - 148 s
   * - 50 ps
     - 4.544 mA
     - 4.373 mA
     - 4.320 mA
     - -3.4%
     - 138 s

40 ps would save a quarter of the time but move the amplitude by 2% in
4.4 us, a third of the 6% between the threshold and either settled
amplitude at tt, so 25 ps was kept until the extracted core made the run
too long.
