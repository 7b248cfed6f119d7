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
     - built: the logic bench around the event-driven model settles from
       0.8 and 1.2 with ±5 ps of sampler offset within 0.11 % with the status
       clear, and the model bench's calibration run converges within 0.07 %
       (gain) and 0.19 % (ratio) of the fitted values at every corner
   * - DR-3
     - MIM fine loads against gate-capacitance taps miss one coarse step by
       about ±14 % at slow and fast (-36.7 dBc spur at alpha 0.8003).
     - high
     - Second LMS coefficient for the fine-to-coarse ratio, MOS fine loads
       matched to the taps, fine steps of 6 ps or less at slow.
     - ``dtc`` bench prints the fine span in coarse steps at every corner;
       model spur and jitter rows on words near j/5, j/10, j/11, j/16.
     - built, rows missed: MOS fine loads, fine span 1.376, 1.288 and 1.572
       coarse steps and largest step 4.319 ps at slow; with both coefficients
       converged the model's worst spur is -36.69 dBc at slow beside 2/3,
       from the coarse line's bow of +35.0 ps that two coefficients cannot
       remove (listed, ``frac_spur`` and ``jitter``)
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
     - part built: Icp x R1 4.6343, 4.5182 and 4.9236 V (``pump`` bench);
       the model gives 69.39, 68.84 and 63.66° but 0.7387, 0.9294 and 0.1548 MHz,
       short of the bandwidth row at the top of the tuning window (listed)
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
     - built: ``make logic-sweep`` around the event-driven model locked all
       45 words from 0.600 to 0.820 at slow and the 39 words from 0.600 to
       0.790 at fast that it ran, with vtune inside the window (0.429 to
       0.774 V); 0.824 at slow and 0.795 to 0.824 at fast were not run
   * - DR-9
     - A loop railed 1.5 MHz low counts 256 in eight windows and keeps lock.
     - high
     - 16 windows with no slip to assert, drop on the first slip.
     - Logic bench with the model held 0.01 to 0.38 % off frequency.
     - built: the logic bench holds the event-driven model +0.01, -0.05,
       +0.3 and -0.38 % off frequency, and lock is never declared over 80 to
       110 windows; lock is qualified over 64 windows (C-1); true lock for
       1,000 windows was not run
   * - DR-10
     - The ILFD's three and the divider's two start states turn a preset
       100 ps error into 100 + j x 285.7 ps.
     - high
     - An open-loop run gives the starting state, and the reference edge is
       placed 100 ps from the measured feedback edge.
     - ``lock`` and ``cycles`` benches measure the starting error and fail
       when it is more than 10 ps from the intended one; ``cycles`` runs twice
       at typical with the ILFD in two lock states.
     - built; the cycles bench at typical started 97.142 and 96.548 ps from
       the intended 100 ps with the ILFD two VCO periods apart, with the same
       correction signs in all ten cycles
   * - DR-11
     - Relock after a 1 % step needs a new band search, over 8 us.
     - medium
     - Direct band step by round(delta f / s).
     - Model at +1 % and -1 % steps at three corners.
     - built: the band step is in the logic, and the logic bench steps
       the word four times from a landing at slow; the model's relock run
       steps up from alpha 0.600 and down from 0.824 and settles in 6.47,
       13.04 and 8.16 us at worst (typical, slow, fast; stretch row
       ``relock``, missed at slow and fast, listed as ``relock_model``)
   * - DR-12
     - A 1,100-transistor loop for 1.5 to 2 us and bisected ILFD edges take
       over an hour a corner.
     - high
     - About 600 transistors in the loop, one chirp per ILFD code, short
       characterisation in the model.
     - CI prints each bench's CPU time.
     - built; each bench's CPU time is printed after the run, and the
       ``dtc`` bench came down from 27 to about 7 CPU minutes a corner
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
     - part built: a sense-amplifier sampler behind a 4-bit MIM clock trim
       decides within 0.567, 0.976 and -0.089 ps of the pump's balance at its
       best code with 0.125 ps of hysteresis at typical (``pump`` bench); the trim
       loop settles within one code in the model at every corner, but its reach
       of -24.5 to +21.4 ps at typical falls short of ±30 ps, so the logic
       bench's two ±30 ps cases fail (listed, ``logic_bench``), and the
       transistor runs hold the trim fixed (listed, ``sign_lms``)
   * - SR-2
     - Frequency-word steps smaller than half a band keep the band, and two
       steps of 11 MHz walk vtune out of its window.
     - high
     - Each new band is b0 + round((f_new - f0) / s), from the landing
       band b0, its measured mid-rail frequency f0 and the measured band
       step s, never from the last increment alone.
     - Logic bench at slow: two steps of +11 MHz and two of -11 MHz from a
       landing 13 MHz low, vtune inside the window after each.
     - built: around the event-driven model with the slow corner's fitted
       figures, four word steps from a landing on band 11 each took the band
       rule 8 gives, and vtune stayed at 0.520 to 0.800 V inside the window to
       0.84 V. The fitted slow band step (18.65 MHz) cannot land 13 MHz low,
       so the case uses a 27 MHz step
   * - SR-3
     - Words just beside alpha = 2/3 put a DTC error harmonic in band, and
       the word set of the spur and jitter rows misses them.
     - high
     - Words beside every j/k with k up to 5 in range, offset so that the
       tone falls at 0.3 and 1.2 MHz on both sides, and the jitter figure
       taken as the worst over the same set.
     - Model spur and jitter rows at every corner.
     - built: the model bench's 39 words include both sides of 3/5, 2/3, 3/4
       and 4/5 at 0.3 and 1.2 MHz; the worst spur and jitter fall beside
       2/3 at typical and slow (listed, ``frac_spur`` and ``jitter``)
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
     - built: the model settles to 3.505, 3.833 and 6.059 ps, and the lock bench's
       trajectory agrees with the model's within 8.67 % at typical;
       ``make lock-full`` was not run on this revision

4. Findings of the review of the first landing
==============================================

The landed blocks and benches were run again at every corner, and the
transistor loop on a clean clone. The table gives each case L-1 to L-11 with
its fix and the run that now covers it. A status names the run of this
revision that gave its figure, and every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L-1
     - ``.ci/run`` called a make target with no rule, make exited 0, and CI
       ran no test.
     - high
     - The README's test command (``make check``) runs the project's tests
       and every ``signoff run``, and fails when no test ran.
     - ``.ci/run`` on a clean clone prints the test count and the verdict
       of each configuration.
     - built; ``tests/all.tcl`` fails on zero tests
   * - L-2
     - The lock bench stopped on a kit buffer missing from the run's
       netlist, and then the whole loop's operating point failed.
     - high
     - The lock bench supplies the kit cells that the assembly places, and
       the loop starts from a preset that converges without KLU for the
       operating point.
     - ``signoff sim signoff/synth.toml lock --corner typ`` on a clean clone.
     - built; the lock bench runs in CI
   * - L-3
     - ``dtc_step`` missed (11.86 ps) and was not on the pending list, so
       the sign-off ended in FAIL.
     - medium
     - Every missed row is met or stands on the pending list with its figure.
     - ``signoff run`` ends in OPEN or PASS.
     - built; the DTC's fine stage was mended (see L-4)
   * - L-4
     - The fine stage's largest step was 11.86 ps (binary carry), 16.4 ps
       at slow, and its NMOS switches passed the edge only to vddt less a
       threshold, so the loads did not track the taps.
     - high
     - A segmented fine bank (three unary segments of 16 units and four
       binary bits) of PMOS gate loads whose lines are driven to the full
       rail, a span of at least 1.2 coarse steps at fast and -40 °C, and a
       bench of 87 edges.
     - ``dtc`` bench at every corner, and at the crossings.
     - built; largest step 3.706, 4.319 and 3.611 ps,
       fine span 1.376, 1.288 and 1.572 coarse steps (typical, slow,
       fast); no output at slow and -40 °C, listed (``dtc_slow_cold``)
   * - L-5
     - Only window-end averages of the VCO gain were known, and the
       varactor is inversion-mode.
     - medium
     - The ``vco`` bench prints the local gain at vtune 0.3, 0.6 and 0.9 V
       for every band in use; the README states the varactor and its reason.
     - ``vco`` bench at every corner.
     - built; local gain 24.7 to 67.1 MHz/V at typical, 29.6 to 64.0 at slow,
       15.3 to 65.4 at fast, lowest at 0.9 V; the bandwidth row misses
       there and is listed
   * - L-6
     - The replica amplifier's NMOS pair and tail need about 0.5 V, so up
       may exceed down near vtune 0.3 V.
     - medium
     - Up and down currents measured at vtune 0.3 and 0.9 V at every
       corner, and the amplifier mended where they differ.
     - ``pump`` bench.
     - measured, not mended: worst mismatch -3.88, -11.64 and
       -2.24 % (typical, slow, fast), listed (``pump_current_match``)
   * - L-7
     - The regulator's margin was measured only at typical and nominal load.
     - medium
     - Loop gain at 1 and 10 mA at every corner, at least 45°.
     - ``make ldo`` at three corners and the crossings, recorded.
     - built; worst 47.3° at 10 mA, fast (README, runs outside CI)
   * - L-8
     - The ILFD's lock edge was defined inside the slip.
     - low
     - The edge is the slip, and the datasheet states the definition.
     - ``ilfd`` bench.
     - built in the bench (see L-10); the datasheet is not written yet
   * - L-9
     - At fast the ILFD bench exited with an error on a chirp still locked
       at its end.
     - high
     - A chirp still locked at its end is run again from its start, up to
       twice, each 4 % longer, and then taken as a bound with a note.
     - ``ilfd`` bench at fast.
     - built; the bench gives its figures at every corner
   * - L-10
     - An edge taken 60° from the chirp's start read a narrow window for an
       off-centre start (0.26 % at slow, code 4).
     - high
     - Edges at the slip from chirps started at each code's free-running
       centre, corrected to zero chirp rate; the margin over the band points
       from 3.45 to 3.62 GHz; one band map refitted over three corners
       (slope 0.320, offset 1.86).
     - ``ilfd`` bench at every corner; ``tests/ilfd.test`` checks the edges
       against an Adler-law divider started off centre.
     - built; tracking 2.35, 0.71 and 1.78 %; range 7.44, 5.05 and
       9.71 %, missed at slow and listed (``ilfd_range``)
   * - L-11
     - Worst I/Q error 2.134° at slow.
     - medium
     - The divider's clock transistors and the lane drivers sized from the
       per-device sensitivity of the worst sample.
     - ``iq`` bench at every corner.
     - built; worst 1.172, 1.696 and 0.985° (typical, slow, fast, all sample 8); the rms over the lane values barely moved,
       so part of the margin rests on the draw
   * - C-1
     - With 16 clean windows to declare lock, a loop 0.01 % off slips only
       once in 39 windows, so lock is declared and then dropped (found in
       the logic's own testbench).
     - high
     - Lock is declared after 64 clean windows (131 us), and a search
       restarts after 128 windows without lock.
     - ``make rtl-test``: feedback 0.01, 0.05, 0.3 and 0.38 % off frequency
       for 200 windows each, and lock never declared.
     - built; passed

5. Findings of the review of the logic, model and corners
=========================================================

The third landing was run again on a clean clone, its netlists were read,
and the control logic was mapped to the kit's cells and timed. The table
gives the cases CR-1 to CR-13 and N-1 with the fix and the run that covers
each. Cases CR-4 (the correction table), CR-7 to CR-11 and P-2 were taken
by the logic and model work that followed, and their rows give its runs. A
status names the run that gave its figure, and every figure is from the
schematic unless it says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - CR-1
     - One varactor bias: local gain 28.7 MHz/V at typical and 5.2 MHz/V
       at fast at the top of the window, bandwidth 0.739, 0.929 and
       0.155 MHz.
     - high
     - The varactor in four slices with gate biases at 0.40, 0.55, 0.75 and
       1.00 of vdd from an rhigh ladder, each tap filtered near 10 kHz.
     - ``vco`` bench: local gain and supply pushing at vtune 0.3, 0.45,
       0.6, 0.75 V and vdd - 0.3 V in every band in use; ``bandwidth`` at
       three corners (``model`` bench).
     - built; local gain 46.0 to 80.1, 50.9 to 79.6 and 46.5 to 83.1 MHz/V (typical, slow, fast, listed as ``vco_gain_spread``); ``bandwidth`` (open-loop unity-gain frequency at the window ends) 1.2669, 1.6107 and 1.1945 MHz (typical, slow, fast), met
   * - CR-2
     - At slow the up source and cascode leave saturation at vtune 0.9 V
       and the down mirror at 0.3 V; up and down differ by 11.6 %.
     - high
     - Replica amplifier with NMOS and PMOS input pairs, cascodes biased
       from diodes at six times their current density, 10 uA a finger.
     - ``pump`` bench: up and down at vtune 0.3, 0.6 V and vdd - 0.3 V,
       ``current_mismatch_pct`` at every corner.
     - built; up and down within -0.91, -1.49 and 0.81 % over vtune 0.3 V, 0.6 V and vdd - 0.3 V (typical, slow, fast), -1.79 % at fast, 125 °C and 1.14 V; ``pump_current_match`` met
   * - CR-3
     - ILFD range 5.05 % at slow and about 5.1 % at both crossings, all at
       1.14 V; the switching pair sat at 0.8 vdd from a divider.
     - high
     - The switching pair's gates on a replica of M3 and M4 fed from the
       cell's own copy of ib, M3 at 90 um; band map refitted
       (``make ilfd-map``, slope 0.364 and offset 0.31).
     - ``ilfd`` bench at three corners and at both crossings.
     - built; with the top level's coils and L3 at 23 nH, range 9.17, 6.69 and 10.38 % and tracking 3.04, 1.32 and 2.82 % (typical, slow, fast), 7.32 and 6.81 % of range at the two crossings
   * - CR-4 (circuit)
     - The first coarse steps ran 160.8 ps against a 150.5 ps mean, and the
       coarse line bowed +20.6, +35.0 and -13.4 ps.
     - high
     - The fine bank on its own node and buffer, one-hot multiplexers,
       matched loads on untapped stages. In the logic, the correction
       table of rule 4: one entry per tap of each multiplexer and per fine
       segment, trained by sign(early), with fixed pins for the offsets
       and for the gain's and ratio's lines. The model's LMS carries the
       same table.
     - ``dtc`` bench: ``coarse_bow_ps`` at every corner; ``jitter`` and
       ``frac_spur`` at three corners (``model`` bench); the table's
       testbench with a known bow.
     - built; ``coarse_bow_ps`` 1.24, -1.21 and -0.82 ps (typical, slow, fast), +2.45 ps at slow and -40 °C. The model's table now reads its line within -0.85, -1.06 and -0.81 ps, once its steps deck runs on a settled rail (Clock Synthesiser Failures, 6.12). ``frac_spur`` -59.62, -43.39 and -57.94 dBc, met, and ``jitter`` 1.218, 3.756 and 1.136 ps, missed at slow and listed (model with the calibration running, sign-off run of this revision). The table's testbench lists one miss, a fine-segment entry at alpha 0.6003 (``dtc_table_bow_0600``)
   * - CR-5
     - No DTC output after the second edge at slow and -40 °C; the last tap
       fell at 6.047 ns at slow.
     - high
     - A pulse started on a NAND and ended by the fine stage's output, and
       a code register written by a self-timed strobe from the last tap's
       edge (a pulse-triggered latch, see P-1).
     - ``dtc`` bench at every corner and at slow and -40 °C:
       ``latch_max_ns`` and ``code_follow_ps``.
     - built; the DTC runs at slow and -40 °C; the last tap falls at most 4.002, 4.932 and 3.233 ns (typical, slow, fast) and 5.537 ns at slow and -40 °C, and as early as 2.651 ns at fast, outside rule 1's 3.5 to 5.4 ns; listed (``dtc_timing_window``)
   * - CR-6
     - The pump bench stopped at slow and -40 °C; the bandgap's operating
       point came only through gmin stepping.
     - high
     - A start-up that injects until a copy of the core current passes a
       threshold and releases with hysteresis; clamps and keepers on the
       phase detector's nodes that only off devices hold.
     - ``make bandgap``: a ramp from zero supply at every corner and
       crossing; ``pump`` bench at slow and -40 °C.
     - built; ``make bandgap`` starts at every corner and crossing from zero supply with one release, vbg within +0.42 %; the pump bench gives its figures at slow and -40 °C once the detector's own runs start from an unpowered rail, but its search and spur runs still miss an operating point at -46 and -44 °C (Clock Synthesiser Failures, 7.22); listed (``corner_crossings``)
   * - CR-7
     - The sampler trim spans -24.5 to +21.4 ps.
     - medium
     - A 5-bit trim of NMOS gate loads on the sampler's clock, each
       switched by its channel, with the same loads fixed on the data
       path; the trim loop and the decks on five lines.
     - ``logic_bench``; ``pump`` bench: the trim's reach below and above
       the balance.
     - built; reach 56.43 and 79.64 ps (typical), 71.36 and 92.14 ps (slow), 45.64 and 64.36 ps (fast), 65.06 and 40.87 ps at fast, 125 °C and 1.14 V, 64.92 and 111.27 ps at slow and -40 °C, with steps of 3.50 to 5.88 ps; the logic bench's 15 cases pass (sign-off run)
   * - CR-8
     - The logic misses its 8 ns period at the kit's libraries.
     - high
     - The DTC code formed three edges ahead, its carry and residue
       travelling with it; the band search, band step and feedback count
       registered in their count paths.
     - ``make logic-timing``: Yosys and OpenSTA on the kit's libraries,
       8 ns with a 5 % derate, ideal clocks and no wires.
     - built; worst slack 0.233 ns at the slow library and 0.101 ns at the fast one (both hold; setup 0.677 and 0.893 ns), every path met (Clock Synthesiser Failures, 8.32, 8.33 and 8.41)
   * - CR-9
     - A word change can leave lock declared.
     - medium
     - A word change clears the lock detector.
     - RTL testbench cases: the review's case and four more.
     - built; passed (Clock Synthesiser Failures, 8.34)
   * - CR-10
     - The calibration-failure bit sets in normal lock while the trim
       dithers.
     - medium
     - The trim fails only when it asks past its range at the end of two
       consecutive windows.
     - RTL testbench cases at both limits; logic bench case
       ``trim_dither_30_31``.
     - built; passed (Clock Synthesiser Failures, 8.37)
   * - CR-11
     - ``model_agreement`` 26.97 % at typical and 30.78 % at slow.
     - medium
     - The model's DTC from the code table measured at the corner; the
       ``cycles`` bench records the codes it applied, and the model's
       logic leaves reset at the release, as the transistors' does.
     - ``model_agreement`` at three corners.
     - built; 12.62, 13.60 and 14.03 % (typical, slow, fast) in the sign-off run of this revision, met (Clock Synthesiser Failures, 9.15)
   * - CR-12
     - CI ran 83 to 91 minutes.
     - high
     - The locked table copied again (rows longest bench first), and the
       DTC-sign fault aimed at the RTL testbench's code cases
       (``make rtl-test``, about 45 s) in place of two behavioural loops.
     - ``.ci/run`` prints its wall time and each bench's CPU time.
     - built; ``.ci/run`` took 36 min 19 s on a clean clone; the fault takes 87 s
   * - CR-13
     - The DTC moves 4.3 ps per mV of vddt at typical and 6.5 at slow; the
       timing regulator rejected 36.0 dB at 2 MHz at slow.
     - medium
     - Cascoded input pair, faster mirror follower, 25 pF reference filter
       and a 50 fF cancellation capacitor in the regulator.
     - ``make ldo`` at the three corners, both crossings and both passive
       crossings; ``dtc`` bench ``supply_ps_per_mv``.
     - built; the regulators meet 43 dB up to 2 MHz on vddt and 23 dB up to 20 MHz on vddl at every corner and crossing (worst 44.7 and 25.4 dB, fast with worst-case passives), but settle over about 60 ns in the loop, so the open loop of the lock and ten-cycle runs now runs to 100.2 ns; the DTC still moves -4.5, -6.0 and -3.1 ps per mV of vddt
   * - CR-14
     - Calibration running from cold puts a 61 kHz line of -36 dBc on the
       lane clock, and fails at slow.
     - high
     - LMS updates balanced in ``early``, trim held after three
       reversals, ratio reset 44.25.
     - ``frac_spur_running``
     - built; -43.39 dBc worst (slow, model, calibration running)
   * - CR-15
     - The ``ilfd`` bench loaded the divider with lighter coils than the
       top level; with the top level's, fast read 0 % of range.
     - high
     - Bench coils from the assembly's table; L3 at 23 nH.
     - ``ilfd`` bench, ``tests/assembly.test``
     - built; 6.69 % worst (slow)
   * - N-1
     - ``make lock`` stopped at its plot on a machine without gnuplot,
       after its 33-minute run.
     - medium
     - The target checks gnuplot first and installs Debian's
       ``gnuplot-nox`` where it is missing, before the run starts.
     - ``make lock`` on a clean clone after gnuplot was removed.
     - built; passed: ``make lock`` on a clean clone with gnuplot removed installed it, ran the loop and wrote the plot (on the circuits before the blocks of CR-1 to CR-13 merged). On a clean clone of this revision the loop missed its rows and the target stopped before the plot; it now plots first and then fails with the run (Clock Synthesiser Failures, 9.19), not yet rerun whole

6. Findings of the review of the changed plan
=============================================

The plan as changed for CR-1 to CR-13 was read once more by hand
calculation. The table gives the cases P-1 to P-5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P-1
     - A strobe ended by the next reference edge races the next code.
     - high
     - The register is written by a strobe of three inverter delays that
       starts as the pulse leaves the last tap and ends by itself. A
       master-slave register was tried first, but its open slave tied the
       multiplexer selects to the chain's end at the operating point.
     - ``dtc`` bench: the code changed 0.2 ns after a reference edge
       through kit buffers, and the next edge follows it
       (``code_follow_ps``).
     - built; ``code_follow_ps`` 0.12, 0.19 and 0.11 ps (typical, slow, fast) and 4.28 ps at slow and -40 °C
   * - P-2
     - A pinned table entry that is never reached lets the table and the
       gain drift together.
     - high
     - Fixed pins: the first entry of each part, and the entries of codes
       8 to 11 and fine codes 32 to 47 for the gain's and ratio's lines.
       The longest code's entry was tried first and drifted with the gain
       (Clock Synthesiser Failures, 8.38).
     - RTL testbench with a known bow at alpha 0.6003 (3/5 itself visits
       five codes) and 0.824.
     - built; gain within 0.5 LSB at both words, every entry within one fine code at 0.824, one entry missed at 0.6003 (listed, ``dtc_table_bow_0600``)
   * - P-3
     - A varactor slice biased from vdd turns tuning gain into supply
       pushing.
     - high
     - Every slice's gate bias filtered near 10 kHz (2 MOhm and 7.2 pF),
       and the VCO tail on 1 um devices.
     - ``vco`` bench: supply pushing at each window point.
     - built; pushing 7.95, 7.85 and 12.23 MHz/V at its worst (typical, slow, fast) against the plan's 1.2 MHz/V, set by the tail; listed (``vco_pushing``)
   * - P-4
     - The gain row could pass while the bandwidth fails.
     - high
     - The bandwidth is judged on the product by the model.
     - ``bandwidth`` at three corners.
     - built; ``bandwidth`` met at every corner (lowest 1.1945 MHz, fast)
   * - P-5
     - 40 dB of rejection with 6.5 ps per mV does not close the timing
       rail's line.
     - medium
     - 43 dB up to 2 MHz on vddt and 23 dB up to 20 MHz on vddl.
     - ``make ldo`` at corners and crossings; the ripple row.
     - built for the regulators; the ripple row is not built
       (``ripple_jitter``)
