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

The table gives every row of the specification at each corner. A figure comes from the sign-off run of commit eff8cd2 (`signoff run signoff/synth.toml`, the last step of `make check`, run through `.ci/run` on a clean clone), the first with the ILFD's L3 coil at 23 nH in every bench and with the calibration logic of this revision. Block and transistor-loop figures are from the schematic (transistors with estimated wire loads; no block is drawn or extracted yet), model figures come from the fitted phase-domain model (`model` bench), whose parameters are measured on the schematic at the same corner, and the logic bench's figure comes from its event-driven copy of that model with each corner's fitted figures. The corners are typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C, passives bcs). A row marked pending stands on `signoff/pending` with its reason; stretch rows are printed and gate nothing.

| Row | Limit | Typical | Slow | Fast | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| vco_fmin | at most 3.45 GHz | 3.2724 | 3.1377 | 3.4096 | `vco` bench | met |
| vco_fmax | at least 3.62 GHz | 3.8384 | 3.7020 | 3.9785 | `vco` bench | met |
| vco_overlap | at least 25 % | 57.3 | 48.0 | 64.4 | `vco` bench | met |
| ilfd_tracking | at least 0 % | 3.04 | 1.32 | 2.82 | `ilfd` bench | met |
| ilfd_range | at least 6 % | 9.17 | 6.69 | 10.38 | `ilfd` bench | met |
| ilfd_range_wide | at least 10 % | 9.17 | 6.69 | 10.38 | `ilfd` bench | stretch, missed at typical and slow |
| dtc_range | at least 1.8 ns | 2.4542 | 2.9758 | 2.0199 | `dtc` bench | met |
| dtc_step | at most 10 ps | 3.831 | 3.832 | 3.599 | `dtc` bench | met |
| iq_error | at most 2 deg, worst of 12 mismatch samples | 0.995 | 1.325 | 0.834 | `iq` bench | met |
| ref_spur | at most -42 dBc | -86.45 | -82.14 | -82.72 | `pump` bench | met |
| lock_transistors | at most 20 ps, typical | 34.686 | | | `lock` bench | pending: overshoot and slow tail after the close |
| model_agreement_lock | at most 20 %, typical | 26.22 | | | `lock` bench against the model | pending: the model lacks the overshoot and tail |
| phase_margin | at least 55 deg | 65.56 | 60.56 | 67.34 | `model` bench | met |
| bandwidth (open-loop unity-gain frequency) | 1.125 to 1.875 MHz | 1.2669 | 1.6107 | 1.1945 | `model` bench | met at the window ends |
| lock_settling | at most 20 ps | 2.528 | 4.144 | 2.967 | `model` bench | met |
| jitter | at most 2 ps | 1.218 | 3.756 | 1.136 | `model` bench (estimate) | pending: missed at slow, where the ratio is still converging at alpha 0.6003 |
| frac_spur | at most -40 dBc | -59.62 | -43.39 | -57.94 | `model` bench | met |
| frac_spur_running | at most -40 dBc | -61.88 | -43.39 | -60.01 | `model` bench (event-driven loop) | met |
| calibration_running | 0 | 0 | 0 | 0 | `model` bench (event-driven loop) | met |
| ripple_jitter | at most 5 ps | | | | `model` bench | pending: not built |
| relock | at most 8 us | 6.47 | 13.04 | 8.16 | `model` bench (event-driven loop) | stretch, missed at slow and fast |
| cold_start | no limit | 211.05 | 211.05 | 211.05 | `model` bench (event-driven loop) | stretch |
| lock_count | 0 | 0 | 0 | 0 | `cycles` bench | met |
| lock_sign | 0 | 0 | 0 | 0 | `cycles` bench | met |
| model_agreement | at most 20 % | 12.62 | 13.60 | 14.03 | `cycles` bench against the model | met |
| power | at most 45 mW, typical | 23.388 | | | `cycles` bench | met |
| logic_reset | 0 | 0 | | | `logic` bench | met |
| logic_bench | 0 | 0 | | | `logic` bench around the event-driven model | met |
| flow_violations | 0 | | | | flow script | pending: not built |
| flow_slack_slow | at least 0 ns | | | | flow script | pending: not built (`make logic-timing` 0.233 ns, no wires) |
| flow_slack_fast | at least 0 ns | | | | flow script | pending: not built (`make logic-timing` 0.101 ns, no wires) |
| bringup | 0 | | | | bring-up code | pending: not built |

The bandwidth row is the open-loop unity-gain frequency of the fitted loop, not the closed loop's -3 dB frequency, which lies about 1.5 times higher. It and the phase margin are taken at the window ends, the bands that hold 3.45 and 3.62 GHz each at vtune 0.3 V and vdd - 0.3 V, with the VCO's local gain there. The band search leaves the loop near vdd/2, where the local gain is highest (up to 80.1 MHz/V at typical, `vco` bench) and the bandwidth widest, and the bandwidth there is not evaluated. The local gain at the window ends lies between 49.33 and 66.62 MHz/V, and the bandwidth row is met at every corner: its lowest figure is 1.1945 MHz at fast, at the lowest band in use with vtune 0.3 V, where the local gain is 49.91 MHz/V and the model's pump current 187 uA, and its highest 1.6107 MHz at slow, at the top band in use with vtune 0.3 V. The pump's currents match within 1.5 % over the window at every corner (`pump` bench), but the model's dynamic measurement reads 170.7 uA up and 204.1 uA down at fast.

The spur and jitter rows take the worse of two evaluations. In the first, the model runs the whole control logic in the model loop with its calibration: the gain starts 3 % off, and the sign-LMS, the correction table and the sampler trim converge with the status clear at every corner. The word set of 39 words (both sides of 3/5, 2/3, 3/4 and 4/5 with the tone at 0.3 and 1.2 MHz, words near j/10, j/11 and j/16, and a fixed random set) is then evaluated in discrete time with the DTC's code table measured at the corner, the converged coefficients and the table trained at the loop's word and held, through the fitted closed loop, and one transient run of the model beside 2/3 checks the evaluation. The code table is taken in the DTC steps deck on a settled rail, and its coarse line is straight within -0.86, -1.06 and -0.81 ps (typical, slow, fast, `dtc_coarse_inl_ps`), in agreement with the `dtc` bench. Before this revision the deck ran the DTC on the timing regulator while it settled, and the table's apparent bow of 26.1 and 68.8 ps at typical and slow set the jitter rows (Clock Synthesiser Failures, 6.12). In the second, the event-driven copy of the model (below) starts cold at alpha 0.6003, 0.7030 and 0.8003 with calibration running and every other register at its reset value, with the DTC's code table and the sampler's offset and trim step measured at the corner, and the lane clock is taken over 131 us from 400 us after the release. Its worst lines are -61.88, -43.39 and -60.01 dBc (typical, slow, fast, row `frac_spur_running`, and row `frac_spur` at slow), and its deterministic jitter 1.05, 3.70 and 0.96 ps, with the calibration-failed bit clear and lock held in every run (`calibration_running`). At slow and alpha 0.6003 the fine parts of every code in use move together, so the ratio is hardly observed: in that window it is still rising from its reset value of 44.25 towards the fitted 48.3 (45.9 at the window's end), and its sawtooth sets both the line at 374 kHz and the jitter row's miss there (Clock Synthesiser Failures, 8.46). The random part is an estimate from a short noise budget (`lib/noise.tcl`, `tools/noise_budget.py`): 0.62, 0.64 and 0.61 ps rms (typical, slow, fast) from 10 kHz to 100 MHz, and `doc/phase_noise.png` (`make noise-plot`, before the previous revision's blocks) shows it by source at typical. The two add in power.

The relock and cold-start rows run the whole logic around the event-driven copy of the model with the corner's fitted figures: a cold start, then a 1 % word step up from alpha 0.600 and down from 0.824. Relock is the time until the phase error stays within 20 ps (DR-11), and the lock flag comes 131.43 to 133.48 us after the write, because a word change clears the lock detector. The step up settles in 6.47, 13.04 and 8.16 us and the step down in 4.01, 7.65 and 1.59 us (typical, slow, fast). Before the trim was held, the trim's windows resumed about 147 us after the write and the phase left 20 ps as the trim stepped (Clock Synthesiser Failures, 8.35 and 8.46).

The ten-cycle rows come from the `cycles` bench, which runs the whole transistor loop for ten reference cycles from a 100 ps placed error at every corner, twice at typical with the ILFD in two lock states two VCO periods apart. The open loop before the placement runs to 100.2 ns, while the timing regulator settles. Both typical runs must start within 10 ps of each other and of the intended error and give the same correction signs. A sign error is a cycle whose net pump charge has the wrong sign for its PFD error less the pump's balance, and a cycle within 2 ps of the balance counts as an error. The model's DTC carries the code table measured at the corner, the bench records the code that the DTC applied in each cycle, and the model applies the same codes (no code differs at any corner); the model's logic leaves reset at the release, as the transistors' does.

The `logic` bench closes the whole control logic's loops around an event-driven copy of the fitted model (an XSPICE oscillator that follows vtune and the band, the DMD's state machine, gates and selected delays for the phase detector, sampler and DTC, and the analog filter). Its 15 cases are cold starts at alpha 0.600, 0.824 and 2/3, calibration from gains of 0.8 and 1.2 with ±5 and ±30 ps of sampler offset, a balance between trim codes 30 and 31, a DTC range too short for the word, the loop held 0.01, 0.05, 0.3 and 0.38 % off frequency, four word steps from a landing at slow, and refused writes. All pass with the five-bit trim. The bench carries each corner's fitted figures in `tests/cases/logic_figures_*.txt`, written by `make logic-figures` from the model and pump benches of this revision, run through `signoff sim` before the sign-off run.

The lock bench runs its open loop to 100.2 ns, places the reference 100 ps from the measured feedback edge, and takes the run's gain at the loop's own rail. After the close its error falls through zero, overshoots to about -34 ps and returns slowly with C1, because the loop needs vtune about 5 mV above the preset at which the word was set, which the model does not, so both lock rows miss (Clock Synthesiser Failures, 9.16). `doc/lock_transient.png`, made by `tools/lock_plot.tcl` from the lock folder of `make lock`, plots the PFD error of each of its reference cycles beside the fitted model's trajectory from the same start. The pump's up and down currents match within -0.91, -1.49 and 0.81 % over vtune 0.3 V, 0.6 V and vdd - 0.3 V (typical, slow, fast), and the sampler of the phase detector decides within -0.176, 1.512 and -0.45 ps of the pump's balance at its best trim code (12, 13 and 12), with 0.125 ps of hysteresis at typical. Its five-bit trim reaches 56.43 and 79.64 ps below and above the balance at typical, 71.36 and 92.14 ps at slow and 45.64 and 64.36 ps at fast, in steps of 4.56, 5.75 and 3.50 ps (`pump` bench). The ILFD report figures are the locking range at the centre code with 0 and 20 fF at node `a`, with and without the L3 feedback path (stretch rows, no limit). A lock edge is the injection frequency at which the divider slips, taken from chirps at two rates and corrected to zero chirp rate:

| Figure | Typical | Slow | Fast |
| --- | --- | --- | --- |
| ilfd_range_cs0 (%) | 9.22 | 6.75 | 10.64 |
| ilfd_range_cs20 (%) | 9.20 | 6.75 | 10.64 |
| ilfd_range_nofb_cs0 (%) | 1.40 | 1.34 | 1.43 |
| ilfd_range_nofb_cs20 (%) | 1.39 | 1.33 | 1.42 |

These runs were made outside CI, on the schematic. The first group ran on the circuits of this revision:

| Run | Command | Result |
| --- | --- | --- |
| Bandgap start from zero supply, three corners and both crossings, 10 us and 1 ms ramps | `make bandgap` | every case starts with one release and no gmin or source stepping; vbg 0.5975 to 0.6025 V (worst +0.42 %, slow and -40 °C), settled within 1 % in 48.2 to 71.7 us (10 us ramp), injector current after release about 1 pA |
| Regulators at three corners, two crossings and two passive crossings | `make ldo` | worst rejection of vddt up to 2 MHz 48.2, 50.9 and 48.8 dB (typical, slow, fast), 65.2 and 54.7 dB at the crossings, 53.4 and 44.7 dB with best- and worst-case passives; of vddl up to 20 MHz 28.1, 27.9 and 28.4 dB, 28.8, 29.0, 32.6 and 25.4 dB; outputs 0.9909 to 1.0088 V; smallest loop margin 46.5° (fast, 10 mA). Its settling in the loop is not measured (Clock Synthesiser Failures, 1.10) |
| ILFD band map | `make ilfd-map` | slope 0.364, offset 0.31, worst margin 2.75 % over the three corners, fitted on the VCO before the four-slice varactor and with lighter coils in the `ilfd` bench than the top level's; not refitted, because the upper lock edges bind at slow and the lower ones at typical and fast; tracking with the present VCO and L3 is 3.04, 1.32 and 2.82 % |
| Crossings | each bench through `signoff sim` with the settings of `make crossings`, the benches in parallel at low priority | slow and -40 °C: `vco` 3.1377 to 3.7251 GHz, overlap 53.6 %; `ilfd` range 7.32 %, tracking 1.49 % (L3 at 23 nH, commit 873143d); `iq` 1.278°; `dtc` 3.3190 ns, largest step 3.469 ps, last tap at 5.538 ns; `pump` found no operating point on the previous detector, and gives its figures on the five-bit one (spur -95.34 dBc, trim reach 64.92 and 111.27 ps), though its search and spur runs still miss an operating point at -46 and -44 °C (listed). Fast, 125 °C and 1.14 V: `vco` 3.3891 to 3.9444 GHz, overlap 57.6 %; `ilfd` range 6.81 % and tracking 1.09 % (L3 at 23 nH, commit 873143d; 5.74 and -0.55 % with the 27 nH coil and the bench's lighter coils); `iq` 1.253°; `dtc` 1.8986 ns, largest step 3.711 ps; `pump` reference spur -79.50 dBc, up and down within 1.79 %, trim at its limit code 15 on the previous detector and at code 19 on the five-bit one (reach 65.06 and 40.87 ps). Listed as `corner_crossings` |
| Main job on a machine without gnuplot | `make lock` on a clean clone (commit 2913bfb, two revisions back) after `gnuplot-nox` was removed | installed `gnuplot-nox` before the run, ran the loop (lock_err_ps 12.719) and wrote the plot |
| Main job | `make lock` on a clean clone of commit eac6c87 | ran the loop (lock_err_ps 34.443, model agreement 26.08 %) and then stopped before its plot, because the missed rows ended the run with an error; the target now makes the plot whatever the rows give and then fails with the run (Clock Synthesiser Failures, 9.19), and `doc/lock_transient.png` was made by the same plot command from that run's folder |
| Logic timing | `make logic-timing` (also part of `make test`) | Yosys maps `synth_ctrl` to the kit's cells (843 flip-flops), OpenSTA times it at 8 ns with a 5 % derate, ideal clocks and no wires: worst slack 0.233 ns at the slow library (hold; setup 0.677 ns), 0.147 ns at typical and 0.101 ns at fast, every path met |
| Relock and cold start at each corner's fitted figures | `make logic-relock` | run on the logic before the correction table: relock within 20 ps in 5.11, 8.34 and 8.37 us, lock flag 131.28 us, cold start 210.77 us (typical, slow, fast) |

These ran on the previous revision and were not repeated on this one:

| Run | Command | Result |
| --- | --- | --- |
| DTC-sign check (DR-1), behavioural loop, 5 us | `make dr1-check` | passed: 0.633 and 1.580 ps against fine steps of 2.034 and 1.990 ps at alpha 0.600 and 0.703 |
| Lane buffer pushing | `make lanebuf-push` | lane delay 124.3 ps at typical; -0.061 ps/mV with vddl and -0.029 ps/mV with vdd at typical, -0.092 and -0.091 ps/mV at slow |
| DMD count and delay at 575, 603 and 650 MHz | `make dmd-check` | no count error at any corner or rate; fb delay at 603 MHz 200.3, 238.7 and 165.5 ps, pushing -0.279, -0.349 and -0.212 ps/mV (typical, slow, fast) |
| Model at a 5 ps step | `make model-half-step` | lock_settling 3.421 ps against 3.505 ps at the bench's 10 ps step (typical) |
| Band search sweep (DR-8) around the event-driven model | `make logic-sweep` | slow: all 45 words from alpha 0.600 to 0.820 locked with vtune 0.429 to 0.691 V (0.824 not run); fast: the 39 words from 0.600 to 0.790 that ran all locked with vtune 0.517 to 0.774 V (0.795 to 0.824 not run) |
| Lock run at a 2.5 ps step | `make lock-half-step` | not run on this revision (18.896 ps two revisions back) |
| Lock run to 1.25 us | `make lock-full` | not run on this revision |

## Running

The main job settles the whole transistor loop at the typical corner from its preset with a 100 ps phase error, compares its trajectory with the fitted model's, and plots the PFD error of every reference cycle to `doc/lock_transient.png`:

    make lock

The tests, which build everything, run the project's own tests and then `signoff run` on every configuration in `signoff/`, are run by CI through `.ci/run`:

    make check

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which `make check` prints together with each bench's CPU time. It also needs ngspice 45 with OpenVAF, Icarus Verilog and the IHP kit under `$PDK_ROOT`, which are on the machine, and the Debian packages that `.ci/run` installs (`make lock` and `make noise-plot` also use `gnuplot-nox` for their plots, and install it before their runs where it is missing), and Python 3 with numpy for the noise budget (the machine's `$PYTHON_EXE`, or Debian's `python3-numpy`, which `.ci/run` installs where it is missing).

Longer runs are make targets outside CI. `make lock-full` runs the whole transistor loop on to 1.25 us after the close, and `make lock-half-step` repeats the lock run at a 2.5 ps step. `make model-corners` runs the model bench at every corner and `make model-half-step` repeats it at a 5 ps step. `make ldo`, `make bandgap`, `make lanebuf-push` and `make dmd-check` are the regulator, bandgap start-up, lane-buffer pushing and DMD checks, `make ilfd-map` refits the ILFD band map from the `ilfd` bench at three corners, `make crossings` runs block benches at the crossings of the operating range, and `make dr1-check` is the behavioural DTC-sign check. `make logic-sweep` runs the band search sweep of DR-8 around the event-driven model at slow and fast, `make logic-relock` the relock and cold start at each corner's fitted figures, `make logic-figures` rewrites the logic bench's fitted figures from a sign-off run, and `make noise-plot` runs the model bench at typical and plots the phase noise by source. `make rtl-test` runs the control logic's own testbenches in Icarus, and `make logic-timing` maps the logic to the kit's cells with Yosys and times it with OpenSTA at the slow, typical and fast libraries; both are part of `make check`. The correction table's testbench prints one listed miss (`dtc_table_bow_0600` on the pending list) without failing.

The whole of `.ci/run` took 75 min 49 s of wall time on 8 cores in its last run (commit eff8cd2, a clean clone with an empty HOME), over the 60 minutes aimed at. It ended SIGNOFF OPEN with 21 of 29 spec items passed and every failure on the pending list. The locked table lists its rows longest bench first, so the lock bench starts at once; its DTC steps deck and then its one whole-loop run of 3751 CPU seconds, which cannot be split, set the end of the rows. The planted DTC-sign fault, aimed at the RTL testbenches, took 288 s. CPU time of each bench in that run: cycles 7137 s (3280 s at typical, two runs), model 7053 s, lock 3751 s, ilfd 3239 s, pump 2090 s, dtc 1632 s, iq 1403 s (36 runs), vco 1316 s and logic 675 s. Every bench took more than in the run of commit 5eead43 (51 min 53 s, lock 2500 s), the iq, dtc and pump benches too, whose decks did not change (1.3 to 1.8 times), so part of the rise is the machine's; how much of the lock bench's comes from L3 at 23 nH was not measured apart.

## Deviations

The VCO's varactor is an `sg13_lv_nmos` in inversion with its channel on vtune, because the kit's accumulation varactor (`svaricap`) stops a transient above 50 °C. It is split into four slices whose gates are AC coupled to the tank and biased at 0.40, 0.55, 0.75 and 1.00 of vdd from an rhigh ladder, each tap filtered near 10 kHz, so that the capacitance steps of the slices spread over the tuning window (Clock Synthesiser Failures, 2.11). A slice biased at vdd still peaks near vtune 0.7 V, so the local gain in the middle of the window reaches 1.5 to 1.6 times its value at the ends (46.0 to 80.1 MHz/V at typical against the plan's 44 to 66), and the supply pushing is set by the tail (7.9 to 12.2 MHz/V against the plan's 1.2). Both stand on the pending list.

The loop filter's R1 is 26 kOhm and its C1 108 pF, against the planned 22 kOhm and 18 pF (Clock Synthesiser Failures, 7.6 and 9.6). With 18 pF a 100 ps phase step overshoots by 17 to 20 ps inside the lock run's window, and the larger C1 takes the overshoot and the integral path's tail down in proportion, at the cost of about 270 um square of MIM and a slower final settling. The VCO port and the pump's replica input add about 0.7 pF to the filter's own 0.7 pF of C2.

The DTC's last stage is sized for equal delay through the phase detector's input buffers from refd and from fb, not for equal rise time (Clock Synthesiser Failures, 9.6). Its code register is a pulse-triggered latch, written by a self-timed strobe of three inverter delays that starts as the pulse leaves the last tap, not an edge-triggered flip-flop: a master-slave register was tried first, and its open slave tied the multiplexer selects to the chain's end at the operating point, where the DTC steps deck of the loop benches then found none at slow (Clock Synthesiser Failures, 6.8). The last tap falls 2.651 to 5.537 ns after the reference edge over the three corners and slow at -40 °C, outside the 3.5 to 5.4 ns of the interface rules at both ends, and stands on the pending list.

The lock and ten-cycle runs hold their open loop to 100.2 ns at every corner, because the timing regulator takes about 60 ns to settle once the DTC, DMD and phase detector start switching, and the DTC's code-0 delay follows it (Clock Synthesiser Failures, 1.10). The ILFD's switching pair is biased from a replica of M3 and M4 fed by the cell's own PMOS copy of ib, because the replica stack needs up to 1.1 V, above what the bias block's output can deliver (Clock Synthesiser Failures, 3.9). The bandgap's npn13G2 run with self-heating off, because the kit's thermal node gave a NaN that stopped the transient as the start-up sense turned on (Clock Synthesiser Failures, 1.8).

Lock is declared after 64 clean windows of 256 reference cycles, not 16, because a loop 0.01 % off frequency slips only once in 39 windows (Clock Synthesiser Failures, 8.9). The phase detector's trim and the VCO and ILFD band lines are static during a run and reach their blocks without kit buffers, and kit buffers stand only on the lines that switch in a run (pre, cc, cf, mc).

The ILFD's lock edge is the injection frequency at which the divider slips, its phase running away by one injection cycle, taken where the phase has run half a slip past its last quiet value, and extrapolated to zero chirp rate from chirps at 3e15 and 1.5e15 Hz/s. The tracking margin counts the points of each band in use from 3.45 to 3.62 GHz.

The model's spur and jitter over the word set are evaluated in discrete time from the DTC's measured code table, the converged coefficients and the fitted closed loop, not by a transient run of every word, which would cost several CPU hours a corner. One transient run of the model at a word beside 2/3 checks the evaluation at every corner. The logic bench runs around an event-driven copy of the fitted model rather than the transient model, because a cold start with the 131 us lock qualification costs about 21 CPU minutes on the transient model and 1.5 on the event-driven one.

The sampler's clock trim has five bits of NMOS gate loads, and its steps are 3.50 to 5.88 ps over the corners and crossings, coarser than the 3 ps of the four-bit trim, because the pump's balance moves by 21 ps between the two fast corners and the span must cover both (Clock Synthesiser Failures, 7.23). The correction table holds fixed pins for the offsets and for the gain's and ratio's lines, not the entry of the longest code in use, which drifted with the gain when a transient made a rarely used code the longest (Clock Synthesiser Failures, 8.38).

## Documents

| Document | Contents |
| --- | --- |
| `doc/design_review.rst` | review findings of the plan and of the first landing, with the test that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/dmd.rst` | the dual-modulus divider |
| `doc/registers.rst` | the control logic's register map and sequencer |
| `doc/phase_noise.png` | lane clock phase noise by source at typical (estimate) |
| `doc/lock_transient.png` | PFD error of the lock run and the model at typical |
