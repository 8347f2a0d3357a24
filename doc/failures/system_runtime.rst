.. ---------------------------------------------------------------------------
.. system_runtime.rst   whole-circuit run time
.. ---------------------------------------------------------------------------

Whole-circuit run time
======================

Failure
-------

The system bench (schematic, with the back-off logic co-simulated in Icarus)
took 93 minutes at tt and up to 98 minutes at ff_cold in the full signoff run
of 2026-12-25, with its five corners running side by side on 8 cores. It
sets the length of the whole signoff run, 2 hours 20 minutes on 8 cores
against the 25 minutes aimed at. The time-out of the bench is 150 minutes
a corner.

Cause
-----

The run already starts the motional current at the settled all-on
amplitude, so no start-up time is spent. It must still reach the second
decision of the logic (IGNORE and START_COUNT clocks, then STEP_WAIT = 400
clocks of 50 ns) and hold 2 us after it, about 24 us of a 622 MHz carrier.
The maximum time step is 25 ps, because trapezoidal steps shift the envelope
by about the square of the step. Against a 10 ps reference, 40 ps lost 2% of
the amplitude in 3 us and 25 ps less than 1%.

Fix
---

None yet. A shorter STEP_WAIT would change the logic that the chip uses, so
it is not an option for the bench alone. Shortening the run needs an
envelope model that the transistor run only confirms over a few decisions.
The run time is listed as ci_time in signoff/pending.
