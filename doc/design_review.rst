.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The findings below come from the design review of the plan, its second
review, which added case S1, and the review of the first whole circuit,
which added R12 to R18 and m13 to m18. The failing cases of the plan were worked from
the thesis equations and the SKY130 model cards, those of the whole circuit
from short ngspice runs of the schematic. Each finding has its
failing case, its severity, the fix taken (or the reason for none) and the
bench or run that covers it. Severity is S (serious) or m (minor).

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 31 30

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - Threshold at 70% of the all-on swing gives three steps at tt and
       -Re(Zc) of 50 to 57 ohm at the stop count.
     - S
     - Threshold midway between the settled amplitudes of 8 and 7 segments
       at tt, set from comparator decision runs (failure note on the
       detector threshold).
     - backoff (all corners, 12 mismatch samples at tt), system
       (function_tt). At tt the backoff bench stops at 7 segments after one
       step.
   * - R2
     - A pfet_01v8 varactor with vgate at 0 V or above puts the C-V midpoint
       at 1.0 V to 1.35 V, and tuning falls to 3 to 5 ppm.
     - S
     - pfet_01v8_lvt bank, vgate from a replica in the bias block that tracks
       the bank threshold.
     - tuning at every corner. benches/varactor_cv.sp gives C(vtune) of the
       bank alone and is not part of CI.
   * - R3
     - With a 1.5 nH bond wire the loop gain margin at ff_cold is 0.6 to
       4.5 dB, and x spreads 1.9 to 3 times over the corners.
     - S
     - Double-bonded pins (0.75 nH), stage 1 and 2 gains set by poly ratios,
       stage 3 degenerated (see S1).
     - stability and kick at every corner, all-on and floor, every trim code.
   * - R4
     - A gate-side segment switch moves theta from 0.35 pi to 0.43 pi over
       the counts and the oscillation stops after back-off.
     - S
     - Series switches in both source legs, gate networks never switched.
     - backoff prints theta at every count it visits (0.354 pi at 8 and
       0.359 pi at 7 segments, tt, extracted core, one signoff sim run).
   * - R5
     - Class-AB stages draw 1.1 to 2.1 times their DC current when
       oscillating.
     - S
     - The oscillating current is budgeted and measured.
     - current (oscillating, all segments on), backoff.core_ma.
   * - R6
     - Both varactor banks return RF current through vtune, so they appear in
       series across the pins and -Re(Zc) falls from 74 to 34 ohm.
     - S
     - Each bank has its own return node, 91 pF to vss, fed from vtune
       through 5 kohm. Benches drive vtune through 1 kohm.
     - backoff, tuning and pushing, all with that source.
   * - R7
     - Series nfet trim switches lose gate drive at ss_cold and 1.62 V, and
       theta moves 3.2 degrees over the supply.
     - S
     - Parallel poly branches, each with an lvt switch under 5% of its
       branch.
     - pushing at every corner, with theta printed at both supplies.
   * - R8
     - At theta = 0.3 pi the peak -Re(Zc) is 87 to 94 ohm, below the old
       100 ohm target.
     - S
     - Theta 0.31 pi to 0.39 pi, target 80 ohm at every visited count.
     - backoff.
   * - R9
     - All-on x of 2.4 to 2.9 leaves -Re(Zc) below Rs, and t90 reaches
       294 us.
     - S
     - All-on x at most 1.3 at ff_cold (R3, S1).
     - backoff prints the all-on settled point at every corner, and the
       model bench gives t90 of 14.8 us to 23.2 us over the corners
       (make records on commit c902c9a).
   * - R10
     - Stage currents follow the supply, moving theta 0.85 to 2.5 degrees.
     - S
     - Long current-setting pfets and degeneration, mirror reference at the
       stage drain voltage.
     - pushing.
   * - R11
     - Describing-function points of 13 s give 8.7 minutes of backoff a
       corner and 104 CPU minutes of mismatch.
     - S
     - Mismatch at tt only, four amplitudes in one transient per count, only
       the counts the logic visits, 0.8 us decisions.
     - Bench run times at tt in the README, from the CI run (failure note
       on the backoff run time).
   * - m1
     - amp_hi sampled on the rising edge that starts the next comparison.
     - m
     - The logic samples on the falling edge.
     - system, and logic for decisions on an amp_hi that changes on the
       falling edge.
   * - m2
     - The shared pbias node forms a loop through the stage bias resistors.
     - m
     - pbias decoupled by 12 pF, less than the 20 pF that the review
       asked, because the loop keeps over 40 dB of margin with it. An
       earlier size comment gave 24 pF.
     - stability prints the pbias loop margin (pbias_margin_db).
   * - m3
     - A 10 mV trip-point mismatch moves the xout DC level by 50 to 80 mV.
     - m
     - None yet. The mismatch run shows whether the nfet gates must be
       AC-coupled.
     - neg_re_mismatch (12 samples at tt).
   * - m4
     - The parasitic zero crossings are reported in Section 3.3.2 of the
       thesis, not in Chapter 4.
     - m
     - Citation corrected.
     - None needed.
   * - m5
     - The peak-hold node can read high at power-up and back off the logic
       before oscillation.
     - m
     - Matched replica follower, amp_hi ignored for 2 us after reset, latch
       skewed to power up low.
     - startup prints amp_hi with the motional arm removed.
   * - m6
     - A short STEP_WAIT decides on a stale amplitude.
     - m
     - STEP_WAIT of 270 clocks at 20 MHz, 2.5 envelope time constants at
       the slowest corner (R17).
     - system runs until the decision after the last step and 3.5 envelope
       time constants after that step (R15).
   * - m7
     - With the resonator attached the startup bench measures a running
       oscillator.
     - m
     - Motional arm removed in startup.
     - startup.
   * - m8
     - The nfet DC level is 0.6 V to 0.8 V, not 0.55 V.
     - m
     - Plan corrected.
     - None needed.
   * - m9
     - A late clock at power-up leaves the segments undefined.
     - m
     - Asynchronous reset.
     - logic (the reset test, with a clock that starts late).
   * - m10
     - Core current after back-off with the old threshold is at least
       4.4 mA.
     - m
     - One step at tt and all-on core current budgeted at 5 mA.
     - backoff.core_ma (stretch, 4.21 mA at tt, extracted core, one
       signoff sim run, listed as open).
   * - m11
     - No budget for resonator power and noise factor.
     - m
     - At least 2 mA peak motional current after back-off at tt, at most
       0 dBm drive at ff_cold.
     - noise, and backoff printing the settled motional current.
   * - m12
     - The reference plane of Zc was not stated.
     - m
     - Zc is taken at the resonator terminals, outside the package.
     - Every Zc bench.
   * - S1
     - With fixed mirror currents the budgeted C1, C2 and a stage-3 gm that
       rises 1.34 times from 85 C to -30 C spread x about 2.25 times over
       the corners, against 1.44 planned. -Re(Zc) falls below 65 ohm at
       ss_hot or the ff_cold gain margin falls to about 2 dB.
     - S
     - Stage 3 is degenerated (gm Rs near 0.6) to flatten its gm over
       temperature. Whether that holds x inside 0.9 to 1.3 is not yet shown
       at every corner.
     - backoff (all-on settled point and neg_re at every corner), stability
       at ff_cold. Open: listed as x_spread in signoff/pending.
   * - R12
     - Stability and kick were judged at vtune = 0.9 V only. At vtune = 0 V
       each bank loses about 2.1 pF and the ss_cold margin falls from
       1.76 dB to 0.35 dB.
     - S
     - Both benches run vtune at 0 V, 0.9 V and vdd, all segments on and at
       the floor, every trim code, and print the worst case.
     - stability and kick at every corner. Worst gain margin 7.31 dB (tt), 8.36 dB (ss_hot), 6.91 dB
       (ss_cold), 8.19 dB (ff_hot) and 7.64 dB (ff_cold), and worst kick
       ratio 0.013 (tt), (extracted core, one signoff sim run a corner).
   * - R13
     - The count is held from power-up. A part that backs off to 5 segments
       at ff_cold gives 46.1 ohm at 85 C, and the floor of 4 gives 31.6 ohm.
     - S
     - backoff prints -Re(Zc) at the stop count, the count below it and the
       floor, and at 85 C with the count reached at the corner (row
       hot_hold). Row stop_spread holds every corner within one count of
       typical. FLOOR is 7. tt and both ff corners stop at 7 after one step, and
       both ss corners hold 8.
     - backoff at every corner. -Re(Zc) at the stop count 90.9 ohm (tt), 73.8 (ss_hot), 105.1
       (ss_cold), 80.5 (ff_hot) and 85.9 (ff_cold); at 85 C with the count
       reached cold, 73.8 ohm (ss) and 80.5 ohm (ff) (extracted core, one signoff sim run a corner). The
       architecture's 80 ohm and 70 ohm rules are missed at the ss corners
       (backoff_rules in signoff/pending).
   * - R14
     - Pushing, tuning and noise judged 7 segments, a count that ss_hot and
       ff_cold never hold.
     - S
     - Each of the three walks down from 8 segments to its own corner's
       stop count, as backoff does, and judges there. No bench reads
       another's results.
     - pushing, tuning and noise print the count that they judge.
   * - R15
     - The system run ended 2 us after the second decision, before the
       envelope settled after a later step.
     - S
     - The run lasts until the decision after the last step and 3.5
       envelope time constants after that step, with the time constant
       taken from the describing-function runs at 8 and 7 segments. A run
       that steps later than planned is repeated for longer.
     - system prints tau_us and run_us. tau_us and run_us are 4.97 and 20.5 (tt), 6.78 and 26.8 (ss_hot),
       7.46 and 29.2 (ss_cold), 3.94 and 16.9 (ff_hot), 4.55 and 19.0
       (ff_cold) (extracted core, one signoff sim run a corner).
   * - R16
     - The 91 pF DC blocks exceed the kit's 30 um MIM and their bottom
       plates are not modelled.
     - S
     - Each DC block is 12 units of 30 um by 30 um on met3 and 12 stacked on
       met4, 43.6 pF, with the met3 bottom plate on the low-impedance pin.
       Each return capacitor is drawn the same way with its outer plates on
       vss. The load MIM is a few 30 um wide units. The drawn core holds
       the arrays as written, and its area row holds 0.1 mm2.
     - backoff, tuning and stability on the extracted core; lvs and the
       area row of signoff/core.toml (96,791 um2 in the CI run).
   * - R17
     - CI took 114 of the 120 minutes that a landing allows.
     - S
     - Fewer transistors in the whole-circuit run (detector sources, kit
       buffers on the segment pins), ngspice on one thread in each run
       folder, STEP_WAIT from the envelope time constant, a 40 ps step after
       a comparison with 10 ps on the extracted core, and the finger-merged
       extraction of the core (failure note on the system run time).
     - The CI run of 2026-12-25 took 24.3 minutes on 8 cores, and its
       signoff runs 167 CPU minutes in all; the run times are in the
       README. Alone on an idle machine the whole circuit at tt took 12.0
       minutes against under 10, listed as ci_time.
   * - R18
     - vgate rose from 0.29 V to 0.37 V over a 16 us run at tt, because the
       RF at the varactor gates is rectified onto it.
     - S
     - vgate is driven by a flipped follower that holds it near 100 ohm
       up to 1 MHz. Each bank's gate network is 2.4 kohm into a 1.8 pF
       filter, fed from vgate through 300 ohm, so vgate sees under 1% of
       the gate swing and no bias node of the core settles slower than
       0.2 us.
     - system prints vgate at its start and end. vgate moved by 0.03 mV to 0.05 mV between its operating point and
       the end of the run at every corner (extracted core, one signoff sim run a corner).
   * - m13
     - The kick ratio compared two bias drifts, not ringing.
     - m
     - Each window has its least-squares parabola removed before its swing
       is taken.
     - kick. The measurement tests give an exponential tail with a decaying
       sine, a plain decaying sine, a growing sine (above the limit) and a
       ramp.
   * - m14
     - vgate follows the poly resistor corner, so the C-V midpoint moves.
     - m
     - vgate is 1.35 lvt replica thresholds below an nfet gate voltage,
       and neither follows the poly resistor corner. The C-V midpoint sits
       at 0.90 V to 0.93 V over the five corners (failure note on varactor
       tuning).
     - tuning at every corner. benches/varactor_cv.sp gives the C-V
       curve of one bank and is not part of CI.
   * - m15
     - FLOOR was a literal 4 in three benches.
     - m
     - Every bench reads FLOOR and the other parameters from the RTL. The
       decks include build/rtl/backoff_parameters.spice, which make writes
       from rtl/backoff.sv.
     - stability, kick, backoff, system.
   * - m16
     - amp_hi and the reset release reached the state machine without a
       synchroniser.
     - m
     - Two flops for each, on the falling clock edge. Reset is asserted at
       once and released through them.
     - system (the RTL co-simulated) and logic.
   * - m17
     - Stale size comments in bias.spice and varactor.spice.
     - m
     - The size comments of both netlists were written again with the
       devices that they describe, and the pbias decoupling comment, which
       gave 24 pF for a 12 pF device, was corrected.
     - None needed.
   * - m18
     - No package model on vdd and vss, and no on-chip decoupling.
     - m
     - None yet. The benches feed vdd and vss from ideal sources. The
       supply comes through the host chip's grid and decoupling, so the
       host's chip-level run carries the package. README section 6 says what
       is assumed.
     - Not covered. Listed as supply_package in signoff/pending.
   * - C1
     - At ss, 1.62 V, -30 C and low passives the part did not start.
     - S
     - Stage 2 copies stage 1, wider pfets, smaller banks, new bias.
     - make crossings, backoff at 21 corners.
   * - C2
     - Pushing at ss_hot read 24.7 ppm/V on a coarse grid and 26.1 on a fine one.
     - m
     - Fine read around the settled amplitude, and the chain of C1.
     - pushing at every corner.
   * - C3
     - Slow parts were said to hold 8 segments, but comparator offset can
       make one step.
     - m
     - The datasheet and README limit that to the nominal ss corners.
     - Documents only.
   * - C4
     - A count of 7 reached at 85 C with slow devices and low passives gave
       48.6 ohm at -30 C, and tuning there read 6.79 ppm.
     - S
     - The walk reads the comparator on the way up. Widlar sink and
       mobility-set supply tracking in the bias.
     - make crossings, backoff and tuning at 20 corners.
   * - C5
     - The documents gave the figures of the chain before its mend, and said
       that ss_cold holds 8 segments.
     - m
     - Figures from the CI run on 2f02e06 and make records on 2f5d753.
     - Documents only.
   * - C6
     - Pushing with slow devices, low passives and -30 C read 26.8 ppm/V
       against at most 25.
     - S
     - Widlar share and return set to lift the leg there and hold it at
       85 C.
     - make crossings, pushing at 20 corners.
