.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their tests
.. ---------------------------------------------------------------------------

=====================================
Clock Synthesiser Design Review Table
=====================================

1. Scope
========

The plan was reviewed before design by reading and hand calculation, and a
second reading of the plan and the specification followed. Each finding below
gives the failing case, its severity, the fix now in the design and the test
or run that covers it. A finding whose part is not built yet carries its rule
into that part's description and stands on the pending list
(``signoff/pending``) until its test exists.

2. Findings of the first review
===============================

The table lists the findings DR-1 to DR-14. The status column says whether
the covering test exists and what it showed in the last run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - At alpha 0.600 a DTC that delays the reference by r output periods
       doubles the PFD error (2.9 ns peak-to-peak against 1.46 ns with no DTC).
     - high
     - The DTC delays by (1 - r) x T_out x g.
     - ``make dr1-check``: behavioural loop at alpha 0.600 and 0.703, g = 1,
       error within one fine step; the same check on a copy with the old
       sign patched in must fail.
     - built; passed at 0.600 (0.93 ps) and 0.703 (1.34 ps), the old sign is the fault ``dtc_old_sign``
   * - DR-2
     - LMS correlated with the unsigned residue carries no gain information,
       and a 5 ps sampler offset walks the gain to a limit.
     - high
     - Correlate with sign(r - 1/2).
     - Logic bench and model from gains of 0.8 and 1.2 with ±5 ps offset.
     - not built (no LMS yet)
   * - DR-3
     - MIM fine loads against gate-capacitance taps miss one coarse step by
       about ±14 % at slow and fast (-36.7 dBc spur at alpha 0.8003).
     - high
     - Second LMS coefficient for the fine-to-coarse ratio, MOS fine loads
       matched to the taps, fine steps of 6 ps or less at slow.
     - ``dtc`` bench prints the fine span in coarse steps at every corner;
       model spur and jitter rows on words near j/5, j/10, j/11, j/16.
     - part built: the ``dtc`` bench prints ``fine_span_coarse``; no LMS or model yet
   * - DR-4
     - A constant-gm current through rppd as regulator reference asks for
       1.33 to 1.77 V at slow and drops out.
     - high
     - Bandgap on npn13G2 as reference, scaled by an rppd ratio.
     - ``make ldo`` at typical, slow and fast (and the two crossings):
       output within 1.00 V ±3 %.
     - built; vddt 1.002, 1.010 and 0.996 V at typical, slow and fast; crossings not run
   * - DR-5
     - Pump current mirrored from the constant-gm bias moves Icp x R1 by
       0.6 to 1.8 times over corners.
     - high
     - Icp = vbg over an rppd matched to R1, filter 22 kOhm, 18 pF, 0.9 pF
       (now 26 kOhm, 108 pF, 0.9 pF).
     - ``pump`` bench prints Icp x R1 at every corner.
     - built; Icp x R1 4.76, 4.47 and 5.08 V at typical, slow and fast
       (``pump`` bench of this revision's sign-off run, schematic)
   * - DR-6
     - Lane buffers on the shared rail move 0.14 to 0.39 ps per mV.
     - high
     - The lane buffers' CMOS stages run from their own regulator, vddl.
     - ``make lanebuf-push`` prints ps/mV at typical and slow.
     - built; -0.058 ps/mV of vddl at typical, -0.089 at slow
   * - DR-7
     - The ripple table left out loop peaking, and its 38 dB of regulator
       rejection at 3 MHz was out of reach.
     - high
     - Timing regulator rejects 34 dB to 2 MHz and 20 dB at 10 MHz.
     - ``make ldo`` prints the rejection at 0.5, 1, 2, 3, 10 and 20 MHz;
       the model's ripple row.
     - part built: vddt rejects 42.2, 36.0 and 39.0 dB at 2 MHz and 39.3, 31.0 and 36.5 dB at 10 MHz; no ripple row yet
   * - DR-8
     - A binary band search ends on one side of the crossing and lands up to
       25 MHz low.
     - high
     - Count of 256 or more is fast, then a 4096-cycle comparison of two bands.
     - Logic bench around the model, alpha 0.600 to 0.824 in steps of 0.005.
     - not built (no band search yet)
   * - DR-9
     - A loop railed 1.5 MHz low counts 256 in eight windows and keeps lock.
     - high
     - 16 windows with no slip to assert, drop on the first slip.
     - Logic bench with the model held 0.01 to 0.38 % off frequency.
     - not built (no lock detection yet)
   * - DR-10
     - The ILFD's three and the divider's two start states turn a preset
       100 ps error into 100 + j x 285.7 ps.
     - high
     - An open-loop run gives the starting state, and the reference edge is
       placed 100 ps from the measured feedback edge.
     - ``lock`` bench measures the starting error and fails when it is more
       than 10 ps from the intended one.
     - built; the lock bench measured a start error of 97.2 ps against the
       intended 100 ps at typical (schematic, lock runs of this revision)
   * - DR-11
     - Relock after a 1 % step needs a new band search, over 8 us.
     - medium
     - Direct band step by round(delta f / s).
     - Model at +1 % and -1 % steps at three corners.
     - not built (no model bench yet)
   * - DR-12
     - A 1,100-transistor loop for 1.5 to 2 us and bisected ILFD edges take
       over an hour a corner.
     - high
     - About 600 transistors in the loop, one chirp per ILFD code, short
       characterisation in the model.
     - CI prints each bench's CPU time.
     - built; each bench's CPU time is printed after the run
   * - DR-13
     - The DMD's converter loads I only and delays it by 4.7 to 7.5 ps.
     - medium
     - Equal dummy converter on Q inside the dmd.
     - ``iq`` bench loads div2 with the dmd.
     - built
   * - DR-14
     - Eight bias outputs for nine users.
     - medium
     - One output for each user, counted at assembly.
     - ``tests/assembly.test`` feeds the assembly a doubly connected and an
       unconnected output, and both must fail.
     - built; both cases fail as they must

3. Findings of the second review
================================

These cases came from a second reading of the plan and the specification.
Each was checked with the shortest run that could show it where its part
exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - SR-1
     - The sampler decides at its own threshold, away from the pump's
       balance, so a constant ``early`` gives the gain LMS no information
       or drives it one way.
     - high
     - A sense-amplifier sampler with aperture and hysteresis under 1 ps
       behind a 4-bit trimmed clock delay, and a slow third loop that steps
       the trim until ``early`` is high half the time.
     - ``pump`` bench prints ``static_offset_ps``, ``early_offset_ps`` and ``early_hysteresis_ps`` at every corner; the model
       and the logic bench must converge from ±30 ps of sampler offset.
     - still open and listed (``sign_lms``): the pump balances at 2.25 ps and
       the sampler decides at -20 ps with 25 ps of hysteresis at typical
       (``pump`` bench of this revision's sign-off run, schematic)
   * - SR-2
     - Frequency-word steps smaller than half a band keep the band, and two
       steps of 11 MHz walk vtune out of its window.
     - high
     - Each new band is b0 + round((f_new - f0) / s), from the landing
       band b0, its measured mid-rail frequency f0 and the measured band
       step s, never from the last increment alone.
     - Logic bench at slow: two steps of +11 MHz and two of -11 MHz from a
       landing 13 MHz low, vtune inside the window after each.
     - not built (no band search yet)
   * - SR-3
     - Words just beside alpha = 2/3 put a DTC error harmonic in band, and
       the word set of the spur and jitter rows misses them.
     - high
     - Words beside every j/k with k up to 5 in range, offset so that the
       tone falls at 0.3 and 1.2 MHz on both sides, and the jitter figure
       taken as the worst over the same set.
     - Model spur and jitter rows at every corner.
     - not built (no model bench yet)
   * - SR-4
     - An unsigned tracking margin passes a band that lies wholly outside the
       lock range of its tracked code.
     - high
     - The margin is min(f - f_low, f_high - f) / f, negative outside the
       range and -100 % for a code that never locks, minimum over every
       band point.
     - ``ilfd`` bench and ``tests/ilfd.test``.
     - built; tests with bands above, below and across the lock range give negative margins
   * - SR-5
     - The transistor lock run ends at the loop's overshoot and passes before
       the integral path has settled.
     - high
     - The settled error is judged on the fitted model, which must settle
       or give no figure; the transistor run goes at least 0.3 us past the
       close and is held to the model over its whole trajectory; the full
       settle on transistors is a make target run before a release.
     - ``lock`` bench, ``make lock-full``, and the model's
       ``lock_settling`` and ``model_agreement_lock`` rows.
     - in part: the lock bench runs 0.45 us past the close and ``make
       lock-full`` to 1.25 us; the model's ``lock_settling`` and
       ``model_agreement_lock`` rows are not built and stand on the pending
       list
