.. ---------------------------------------------------------------------------
.. backoff_runtime.rst   backoff bench over its time budget
.. ---------------------------------------------------------------------------

Backoff bench over its time budget
==================================

Failure
-------

The first backoff bench took 9 min 17 s at tt (``signoff sim``, one thread).
The bench runs at five corners and twelve mismatch samples, and its budget is
3 minutes a run.

Cause
-----

Each describing-function run stepped through seven amplitudes from 1.5 mA to
10.5 mA (about 90 s), each decision run lasted 1.5 us (about 60 s), and the
low threshold made the bench visit four counts.

Fix
---

The describing-function run now steps through four amplitudes (2.5 mA to
5.5 mA) and is widened once, to a higher or a lower set, only when the
settled point lies outside them. Decision runs last 0.8 us and read amp_hi
over the last 0.3 us. With the threshold corrected the typical part visits
two counts.
