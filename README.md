# Clock Synthesiser IP on IHP SG13G2

A fractional-N clock synthesiser for the receive side of a four-lane serial link, built on the IHP SG13G2 kit at 1.2 V (1.14 to 1.26 V, -40 to 125 °C). From a 125 MHz reference it delivers quadrature clocks at 575 to 603 MHz to four lanes. An NMOS LC VCO at 3.45 to 3.62 GHz drives a divide-by-3 injection-locked divider with regenerative second-harmonic feedback, a CML divide-by-2 gives I and Q, and a first-order accumulator steers a 4/5 dual-modulus divider and a segmented DTC on the reference, so that a tristate PFD and a charge pump close a 1.5 MHz loop.

```
ref 125M ─► dtc ─► pfd ─► cp ─► lpf ─vtune─► vco ═3f0═► ilfd ═f0═► div2 ═I,Q═► lanebuf x4 ─► lanes
             ▲      ▲  └─► early                ▲ band      ▲ band          │ I (Q: dummy load)
             │ code │ fb                        │           │               ▼
             │      └───────────────────────────┼───────────┼─────────── dmd ◄─ mc
             └────────────── synth_ctrl (SystemVerilog, clocked by ref) ───────────┘
 bandgap ─► bias, cp (Icp = vbg/R), ldo x2      ldo: vdd ─► vddt (dtc, dmd, pfd)   ldo: vdd ─► vddl (lanebuf)
```

Every block is a hand-written SPICE subcircuit in `blocks/`, the logic is SystemVerilog in `rtl/`, and the top level is assembled in Tcl by `assembly/assemble.tcl`. Coils are pi models (`models/coil_pi.sp`) placed by the assembly outside every block.

## Results

The table gives every row of the specification at each corner. A figure comes from the sign-off run of this revision (`signoff run signoff/synth.toml`, the last step of `make check`, run through `.ci/run` on a clean clone). Block and transistor-loop figures are from the schematic (transistors with estimated wire loads; no block is drawn or extracted yet), model figures come from the fitted phase-domain model (`model` bench), whose parameters are measured on the schematic at the same corner, and the logic bench's figure comes from its event-driven copy of that model with each corner's fitted figures. The corners are typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C, passives bcs). A row marked pending stands on `signoff/pending` with its reason; stretch rows are printed and gate nothing.

| Row | Limit | Typical | Slow | Fast | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| vco_fmin | at most 3.45 GHz | 3.2725 | 3.1331 | 3.4178 | `vco` bench | met |
| vco_fmax | at least 3.62 GHz | 3.8269 | 3.6836 | 3.9748 | `vco` bench | met |
| vco_overlap | at least 25 % | 47.5 | 36.3 | 52.9 | `vco` bench | met |
| ilfd_tracking | at least 0 % | 2.35 | 0.71 | 1.78 | `ilfd` bench | met |
| ilfd_range | at least 6 % | 7.44 | 5.05 | 9.71 | `ilfd` bench | pending: missed at slow |
| ilfd_range_wide | at least 10 % | 7.44 | 5.05 | 9.71 | `ilfd` bench | stretch, missed |
| dtc_range | at least 1.8 ns | 2.5039 | 3.0753 | 2.0552 | `dtc` bench | met |
| dtc_step | at most 10 ps | 3.706 | 4.319 | 3.611 | `dtc` bench | met |
| iq_error | at most 2 deg, worst of 12 mismatch samples | 1.172 | 1.696 | 0.985 | `iq` bench | met |
| ref_spur | at most -42 dBc | -78.49 | -74.78 | -80.39 | `pump` bench | met |
| lock_transistors | at most 20 ps, typical | 12.719 | | | `lock` bench | met |
| model_agreement_lock | at most 20 %, typical | 9.05 | | | `lock` bench against the model | met |
| phase_margin | at least 55 deg | 69.39 | 68.84 | 63.66 | `model` bench | met |
| bandwidth | 1.125 to 1.875 MHz | 0.7387 | 0.9294 | 0.1548 | `model` bench | pending: missed at the top of the tuning window |
| lock_settling | at most 20 ps | 3.253 | 1.185 | 6.424 | `model` bench | met |
| jitter | at most 2 ps | 4.411 | 6.186 | 1.575 | `model` bench (estimate) | pending: missed at typical and slow beside 2/3 |
| frac_spur | at most -40 dBc | -40.24 | -36.69 | -49.86 | `model` bench | pending: missed at slow beside 2/3 |
| ripple_jitter | at most 5 ps | | | | `model` bench | pending: not built |
| relock | at most 8 us | | | | `model` bench | stretch, not built |
| cold_start | no limit | | | | `model` bench | stretch, not printed (cold starts run in the `logic` bench) |
| lock_count | 0 | 0 | 0 | 0 | `cycles` bench | met |
| lock_sign | 0 | 0 | 0 | 0 | `cycles` bench | met |
| model_agreement | at most 20 % | 26.97 | 30.78 | 15.92 | `cycles` bench against the model | pending: missed at typical and slow |
| power | at most 45 mW, typical | 22.445 | | | `cycles` bench | met |
| logic_reset | 0 | 0 | | | `logic` bench | met |
| logic_bench | 0 | 2 | | | `logic` bench around the event-driven model | pending: the two ±30 ps sampler-offset cases fail |
| flow_violations | 0 | | | | flow script | pending: not built |
| flow_slack_slow | at least 0 ns | | | | flow script | pending: not built |
| flow_slack_fast | at least 0 ns | | | | flow script | pending: not built |
| bringup | 0 | | | | bring-up code | pending: not built |

The model's bandwidth and phase margin are the worst of four cases: the bands that hold 3.45 and 3.62 GHz, each at vtune 0.3 V and vdd - 0.3 V, with the VCO's local gain there. At the top of the window the varactor's gain falls (local gain 24.7 to 67.1 MHz/V at typical, 29.6 to 64.0 at slow and 15.3 to 65.4 at fast over the bands in use, `vco` bench), so the bandwidth there is short of the row.

The model's spur and jitter rows run the whole control logic in the model loop with its calibration: the gain starts 3 % off, and the sign-LMS and the sampler trim converge to within 0.011, -0.070 and -0.015 % (gain) and -0.191, 0.068 and -0.025 % (ratio) of the fitted values (typical, slow, fast) with the status clear. The word set of 39 words (both sides of 3/5, 2/3, 3/4 and 4/5 with the tone at 0.3 and 1.2 MHz, words near j/10, j/11 and j/16, and a fixed random set) is then evaluated in discrete time with the DTC's code table measured at the corner and the converged coefficients, through the fitted closed loop, and one transient run of the model beside 2/3 checks the evaluation within 0.22, 0.19 and 0.22 dB (typical, slow, fast). The deterministic part is worst beside 2/3, where the bow of the DTC's coarse line (+20.6, +35.0 and -13.4 ps at typical, slow and fast) repeats with the residue. The random part is an estimate from a short noise budget (`lib/noise.tcl`, `tools/noise_budget.py`): VCO sensitivity from charge kicks in a transient with noise currents from `.noise` at pinned states of the cycle, the pump and filter from `.noise`, the DTC and phase detector edges from their stages' noise charge over their slopes, the ILFD and divide-by-2 estimated, and the reference taken as a -150 dBc/Hz floor. It gives 0.766, 0.809 and 0.806 ps rms (typical, slow, fast) from 10 kHz to 100 MHz, and `doc/phase_noise.png` (`make noise-plot`) shows it by source at typical. The two add in power.

The ten-cycle rows come from the `cycles` bench, which runs the whole transistor loop for ten reference cycles from a 100 ps placed error at every corner, twice at typical with the ILFD in two lock states two VCO periods apart. Both typical runs must start within 10 ps of each other and of the intended error and give the same correction signs. A sign error is a cycle whose net pump charge has the wrong sign for its PFD error less the pump's balance, and a cycle within 2 ps of the balance counts as an error. The model misses the transistors' pattern at typical and slow: the error jumps back 8 to 12 ps after each divide-by-4 cycle, which the model's linear DTC does not show.

The `logic` bench closes the whole control logic's loops around an event-driven copy of the fitted model (an XSPICE oscillator that follows vtune and the band, the DMD's state machine, gates and selected delays for the phase detector, sampler and DTC, and the analog filter), which costs about 2.4 ms a reference cycle against the transient model's 49 ms. Its 14 cases are cold starts at alpha 0.600, 0.824 and 2/3, calibration from gains of 0.8 and 1.2 with ±5 and ±30 ps of sampler offset, a DTC range too short for the word, the loop held 0.01, 0.05, 0.3 and 0.38 % off frequency, four word steps from a landing at slow, and refused writes. The two ±30 ps cases fail, because the trim reaches only -24.5 to +21.4 ps at typical. The bench carries each corner's fitted figures in `tests/cases/logic_figures_*.txt`, written by `make logic-figures` from a sign-off run's model and pump benches.

The lock bench measured a start error of 97.279 ps against the intended 100 ps and a drift of 3.427 ps over its last 32 cycles; `doc/lock_transient.png`, made by `tools/lock_plot.tcl` from that run's folder, plots the PFD error of each of its reference cycles beside the fitted model's trajectory from the same start. The sampler of the phase detector decides within 0.567, 0.976 and -0.089 ps of the pump's balance at its best trim code (typical, slow, fast), with 0.125 ps of hysteresis at typical (`pump` bench). The ILFD report figures are the locking range at the centre code with 0 and 20 fF at node `a`, with and without the L3 feedback path (stretch rows, no limit). A lock edge is the injection frequency at which the divider slips, taken from chirps at two rates and corrected to zero chirp rate:

| Figure | Typical | Slow | Fast |
| --- | --- | --- | --- |
| ilfd_range_cs0 (%) | 7.73 | 5.59 | 10.38 |
| ilfd_range_cs20 (%) | 7.71 | 5.48 | 10.36 |
| ilfd_range_nofb_cs0 (%) | 1.47 | 1.37 | 1.40 |
| ilfd_range_nofb_cs20 (%) | 1.60 | 1.54 | 1.39 |

These runs were made outside CI on the circuits of this revision, on the schematic:

| Run | Command | Result |
| --- | --- | --- |
| DTC-sign check (DR-1), behavioural loop, 5 us | `make dr1-check` | passed: 0.633 and 1.580 ps against fine steps of 2.034 and 1.990 ps at alpha 0.600 and 0.703 |
| Regulators at three corners, two crossings and two passive crossings | `make ldo` | vddt 1.0016, 1.0102, 0.9957 V and vddl 0.9972, 1.0035, 0.9924 V (typical, slow, fast); loop margin at the rail's own load, 1 mA and 10 mA at least 47.3° (10 mA, fast); rejection of vddt at 2 MHz 42.2, 36.0 and 39.0 dB (typical, slow, fast), missed at slow and -40 °C (33.1 dB), and of vddl at 20 MHz missed at fast, 125 °C and 1.14 V (19.6 dB) |
| Lane buffer pushing | `make lanebuf-push` | lane delay 124.3 ps at typical; -0.061 ps/mV with vddl and -0.029 ps/mV with vdd at typical, -0.092 and -0.091 ps/mV at slow |
| DMD count and delay at 575, 603 and 650 MHz | `make dmd-check` | no count error at any corner or rate; fb delay at 603 MHz 200.3, 238.7 and 165.5 ps, pushing -0.279, -0.349 and -0.212 ps/mV (typical, slow, fast) |
| Model at a 5 ps step | `make model-half-step` | lock_settling 3.421 ps against 3.505 ps at the bench's 10 ps step (typical; before the phase detector and DMD of this revision) |
| Crossings | each bench through `signoff sim` with the settings of `make crossings`, one process at a time | slow and -40 °C: `vco` 3.1300 to 3.7090 GHz, overlap 48.5 %; `ilfd` range 5.04 % (missed), tracking 0.16 %; `iq` 1.481°; `pump` stops (no operating point of the bandgap); `dtc` gives no output edge after the second (listed). Fast, 125 °C and 1.14 V: `vco` 3.3896 to 3.9282 GHz, overlap 40.8 %; `ilfd` range 5.25 % (missed), tracking 0.22 %; `iq` 1.903°; `dtc` 1.9388 ns, largest step 3.612 ps; `pump` stops (no balance within ±30 ps). Listed as `corner_crossings` |
| Band search sweep (DR-8) around the event-driven model | `make logic-sweep` | slow: all 45 words from alpha 0.600 to 0.820 locked with vtune 0.429 to 0.691 V (0.824 not run); fast: the 39 words from 0.600 to 0.790 that ran all locked with vtune 0.517 to 0.774 V (0.795 to 0.824 not run) |
| Lock run at a 2.5 ps step | `make lock-half-step` | not run on this revision (18.896 ps on the previous one) |
| Lock run to 1.25 us | `make lock-full` | not run on this revision |

## Running

The main job settles the whole transistor loop at the typical corner from its preset with a 100 ps phase error, compares its trajectory with the fitted model's, and plots the PFD error of every reference cycle to `doc/lock_transient.png`:

    make lock

The tests, which build everything, run the project's own tests and then `signoff run` on every configuration in `signoff/`, are run by CI through `.ci/run`:

    make check

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which `make check` prints together with each bench's CPU time. It also needs ngspice 45 with OpenVAF, Icarus Verilog and the IHP kit under `$PDK_ROOT`, which are on the machine, and the Debian packages that `.ci/run` installs (`make lock` and `make noise-plot` also use `gnuplot-nox` for their plots), and Python 3 with numpy for the noise budget (the machine's `$PYTHON_EXE`, or Debian's `python3-numpy`, which `.ci/run` installs where it is missing).

Longer runs are make targets outside CI. `make lock-full` runs the whole transistor loop on to 1.25 us after the close, and `make lock-half-step` repeats the lock run at a 2.5 ps step. `make model-corners` runs the model bench at every corner and `make model-half-step` repeats it at a 5 ps step. `make ldo`, `make lanebuf-push` and `make dmd-check` are the regulator, lane-buffer pushing and DMD checks, `make ilfd-map` refits the ILFD band map from the `ilfd` bench at three corners, `make crossings` runs block benches at the crossings of the operating range, and `make dr1-check` is the behavioural DTC-sign check. `make logic-sweep` runs the band search sweep of DR-8 around the event-driven model at slow and fast, `make logic-figures` rewrites the logic bench's fitted figures from a sign-off run, and `make noise-plot` runs the model bench at typical and plots the phase noise by source. `make rtl-test` runs the control logic's own testbenches in Icarus, and is part of `make check`.

The whole of `.ci/run` took 90 minutes of wall time on 8 cores in its last run (commit 69cfcf4), over the 75 minutes aimed at. signoff dispatches the benches in the order of the specification's rows, so the lock bench, whose row comes late, started 16 minutes into the sign-off and its 50 CPU minutes set the end of the rows at 68 minutes. The planted fault's two DTC-sign checks then took 21 minutes, twice their time before, because the behavioural loop's phase detector now carries the sampler model. CPU time of each bench in that run: lock 3017 s, cycles 3581 s (1679 s at typical, two runs), model 3071 s, ilfd 2377 s, iq 1236 s (36 runs), dtc 1167 s, pump 1111 s, vco 590 s and logic 515 s.

## Deviations

The VCO's varactor is an `sg13_lv_nmos` in inversion with its channel on vtune, because the kit's accumulation varactor (`svaricap`) stops a transient above 50 °C. Its gates are AC coupled to the tank and held two NMOS diodes high, so that its capacitance step falls in the middle of the tuning window. The step is not spread over the whole window: over the bands in use the `vco` bench measures local gains at vtune 0.3, 0.6 and 0.9 V from 24.7 to 67.1 MHz/V at typical and from 15.3 to 65.4 MHz/V at fast, lowest at 0.9 V, and the bandwidth row misses at the top of the window.

The loop filter's R1 is 26 kOhm and its C1 108 pF, against the planned 22 kOhm and 18 pF (Clock Synthesiser Failures, 7.6 and 9.6). With 18 pF a 100 ps phase step overshoots by 17 to 20 ps inside the lock run's window, and the larger C1 takes the overshoot and the integral path's tail down in proportion, at the cost of about 270 um square of MIM and a slower final settling. The VCO port and the pump's replica input add about 0.7 pF to the filter's own 0.7 pF of C2.

The DTC's last stage is sized for equal delay through the phase detector's input buffers from refd and from fb, not for equal rise time (Clock Synthesiser Failures, 9.6). At slow the DTC's last tap falls 6.047 ns after the reference edge, later than the 5.4 ns of the interface rules, and its strobe ends about 0.35 ns before the next reference edge.

Lock is declared after 64 clean windows of 256 reference cycles, not 16, because a loop 0.01 % off frequency slips only once in 39 windows (Clock Synthesiser Failures, 8.9). The phase detector's trim and the VCO and ILFD band lines are static during a run and reach their blocks without kit buffers, and kit buffers stand only on the lines that switch in a run (pre, cc, cf, mc).

The ILFD's lock edge is the injection frequency at which the divider slips, its phase running away by one injection cycle, taken where the phase has run half a slip past its last quiet value, and extrapolated to zero chirp rate from chirps at 3e15 and 1.5e15 Hz/s. The tracking margin counts the points of each band in use from 3.45 to 3.62 GHz.

The model's spur and jitter over the word set are evaluated in discrete time from the DTC's measured code table, the converged coefficients and the fitted closed loop, not by a transient run of every word, which would cost several CPU hours a corner. One transient run of the model at a word beside 2/3 checks the evaluation at every corner. The logic bench runs around an event-driven copy of the fitted model rather than the transient model, because a cold start with the 131 us lock qualification costs about 21 CPU minutes on the transient model and 1.5 on the event-driven one.

The sampler's clock trim reaches -24.5 to +21.4 ps at typical (4-bit MIM trim, 3.06 ps steps), short of the ±30 ps of sampler offset that the logic bench's two calibration cases ask for. A wider trim is the next attempt (Clock Synthesiser Failures, 8.30).

## Documents

| Document | Contents |
| --- | --- |
| `doc/design_review.rst` | review findings of the plan and of the first landing, with the test that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/dmd.rst` | the dual-modulus divider |
| `doc/registers.rst` | the control logic's register map and sequencer |
| `doc/phase_noise.png` | lane clock phase noise by source at typical (estimate) |
| `doc/lock_transient.png` | PFD error of the lock run and the model at typical |
