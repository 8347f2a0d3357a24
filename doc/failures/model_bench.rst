.. ---------------------------------------------------------------------------
.. model_bench.rst   envelope model bench, comparator and run time
.. ---------------------------------------------------------------------------

Envelope model bench
====================

Failure
-------

Three faults were met while the model bench was built.

- The comparator of the first model compared the motional current with a
  threshold current, taken from the detector's trip on a ramped sine
  (90.3 mV at tt) and the crest of xout in the describing-function runs.
  The thresholds came out as 1.43 mA at 8 segments and 8.31 mA at 7 at tt
  (`signoff sim ... model --corner tt`, extracted core), although the
  back-off walk sees amp_hi high at the 4.51 mA settled point of 8
  segments.
- In the CI run on commit 2712d65 the planted load capacitor slip was not
  caught. At ff_cold its small-signal -Re(Zc) stays just above Rs, the
  model was still growing at the end of its 150 us run, and the bench
  stopped with an error instead of printing a figure.
- That CI run used about 177 CPU minutes for signoff against the 180
  allowed, with the model bench at about 88 s a corner.

Cause
-----

The xout swing flattens once the chain limits (its fundamental stays
between 79 mV and 95 mV from 1.5 mA to 8 mA at tt), and the
weak-inversion followers of the detector respond to the whole waveform
rather than to its peak, so neither the crest nor the fundamental of xout
tells what the comparator decides. The unsettled run
was treated as a bench failure, although it is a part that starts too
slowly. Most of the model bench's time is in its describing-function runs.

Fix
---

The describing-function runs record the detector's held step over its
replica, and the model takes it as a third table, with amp_hi high where it
is positive. The detector run on a ramped sine was dropped. A run that has
not settled prints t90 as the run length, which fails the row, and a part
whose small-signal -Re(Zc) at 8 segments is below Rs is judged from the AC
run without a fit. The table steps dwell 0.15 us at 50 ps steps, which
moved t90 at tt from 17.4 us to 17.7 us, and the kick bench kicks at 5 ns
with 50 ps steps. The CI run on commit 36c847a used 164 CPU minutes.
