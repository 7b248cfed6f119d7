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

The table gives every row of the specification at each corner. A figure comes from the sign-off run of this revision (`signoff run signoff/synth.toml`, the last step of `make check`, run through `.ci/run` on a clean clone) and is from the schematic: every block is transistors with estimated wire loads, and no block is drawn or extracted yet. The corners are typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C, passives bcs). A row marked pending stands on `signoff/pending` with its reason; stretch rows are printed and gate nothing.

| Row | Limit | Typical | Slow | Fast | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| vco_fmin | at most 3.45 GHz | 3.2721 | 3.1331 | 3.4177 | `vco` bench | met |
| vco_fmax | at least 3.62 GHz | 3.8266 | 3.6832 | 3.9740 | `vco` bench | met |
| vco_overlap | at least 25 % | 47.5 | 35.9 | 53.0 | `vco` bench | met |
| ilfd_tracking | at least 0 % | 3.04 | 0.77 | 2.62 | `ilfd` bench | met |
| ilfd_range | at least 6 % | 8.19 | 6.44 | 9.51 | `ilfd` bench | met |
| ilfd_range_wide | at least 10 % | 8.19 | 6.44 | 9.51 | `ilfd` bench | stretch, missed |
| dtc_range | at least 1.8 ns | 2.4551 | 3.0302 | 2.0036 | `dtc` bench | met |
| dtc_step | at most 10 ps | 3.330 | 6.793 | 3.213 | `dtc` bench | met |
| iq_error | at most 2 deg, worst of 12 mismatch samples | 1.613 | 2.383 | 1.293 | `iq` bench | pending: missed at slow (sample 8, lane 4) |
| ref_spur | at most -42 dBc | -82.43 | -76.03 | -86.97 | `pump` bench | met |
| lock_transistors | at most 20 ps, typical | 18.038 | | | `lock` bench | met |
| phase_margin | at least 55 deg | | | | model bench | pending: not built |
| bandwidth | 1.125 to 1.875 MHz | | | | model bench | pending: not built |
| jitter | at most 2 ps | | | | model bench | pending: not built |
| frac_spur | at most -40 dBc | | | | model bench | pending: not built |
| ripple_jitter | at most 5 ps | | | | model bench | pending: not built |
| lock_settling | at most 20 ps | | | | model bench | pending: not built |
| relock | at most 8 us | | | | model bench | stretch, not built |
| cold_start | no limit | | | | model bench | stretch, not built |
| lock_count | 0 | | | | cycles bench | pending: not built |
| lock_sign | 0 | | | | cycles bench | pending: not built |
| model_agreement | at most 20 % | | | | cycles bench | pending: not built |
| power | at most 45 mW, typical | | | | cycles bench | pending: not built (the lock bench gives 22.571 mW) |
| model_agreement_lock | at most 20 % | | | | `lock` bench | pending: no model comparison yet |
| logic_bench | 0 | | | | logic bench | pending: not built |
| logic_reset | 0 | | | | logic bench | pending: not built |
| flow_violations | 0 | | | | flow script | pending: not built |
| flow_slack_slow | at least 0 ns | | | | flow script | pending: not built |
| flow_slack_fast | at least 0 ns | | | | flow script | pending: not built |
| bringup | 0 | | | | bring-up code | pending: not built |

The lock bench measured a start error of 97.212 ps against the intended 100 ps, and a drift of 0.566 ps over its last 32 cycles; `doc/lock_transient.png` plots the PFD error of each of its reference cycles. The ILFD report figures are the locking range at the centre code with 0 and 20 fF at node `a`, with and without the L3 feedback path (stretch rows, no limit):

| Figure | Typical | Slow | Fast |
| --- | --- | --- | --- |
| ilfd_range_cs0 (%) | 8.75 | 6.76 | 11.10 |
| ilfd_range_cs20 (%) | 8.75 | 6.76 | 11.02 |
| ilfd_range_nofb_cs0 (%) | 2.31 | 2.36 | 2.43 |
| ilfd_range_nofb_cs20 (%) | 2.23 | 2.28 | 2.42 |

These runs were made outside CI on the circuits of this revision, on the schematic:

| Run | Command | Result |
| --- | --- | --- |
| DTC-sign check (DR-1), behavioural loop, 5 us | `make dr1-check` | passed: 0.633 and 1.580 ps against fine steps of 2.034 and 1.990 ps at alpha 0.600 and 0.703 |
| Regulators at three corners | `make ldo` | vddt 1.0016, 1.0102, 0.9957 V and vddl 0.9972, 1.0035, 0.9924 V (typical, slow, fast); vddt rejection at 0.5, 1, 2, 3, 10 and 20 MHz 42.9, 42.5, 42.2, 42.2, 39.3, 25.6 dB at typical, 42.7, 39.8, 36.0, 33.7, 31.0, 23.6 dB at slow, 39.5, 39.3, 39.0, 38.9, 36.5, 26.7 dB at fast |
| Lane buffer pushing | `make lanebuf-push` | lane delay (124.1 ps at typical) moves -0.058 ps/mV with vddl and -0.027 ps/mV with vdd at typical, -0.089 and -0.090 ps/mV at slow; the target runs typical and slow only |
| Lock run at a 2.5 ps step | `make lock-half-step` | 18.896 ps (start error 97.177 ps, drift 3.035 ps) against 18.038 ps at the 5 ps step; the target exits non-zero because `signoff sim` also reports the `model_agreement_lock` row, which has no figure yet |
| Lock run to 1.25 us | `make lock-full` | not run on this revision |

## Running

The main job settles the whole transistor loop at the typical corner from its preset with a 100 ps phase error, and plots the PFD error of every reference cycle to `doc/lock_transient.png`:

    make lock

The tests, which build everything, run the project's own tests and then `signoff run` on every configuration in `signoff/`, are run by CI through `.ci/run`:

    make check

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which `make check` prints together with each bench's CPU time. It also needs ngspice 45 with OpenVAF, Icarus Verilog and the IHP kit under `$PDK_ROOT`, which are on the machine, and the Debian packages that `.ci/run` installs (`make lock` also uses `gnuplot-nox` for its plot).

Longer runs are make targets outside CI: `make lock-full` runs the whole transistor loop on to 1.25 us after the close, `make lock-half-step` repeats the lock run at a 2.5 ps step, `make ldo` and `make lanebuf-push` are the regulator and lane-buffer pushing checks, and `make dr1-check` is the behavioural DTC-sign check.

## Deviations

The VCO's varactor is an `sg13_lv_nmos` in inversion with its channel on vtune, because the kit's accumulation varactor stops a transient above 50 °C. Its gates are AC coupled to the tank and held two NMOS diodes high, so that its capacitance step falls in the middle of the tuning window.

The loop filter's R1 is 26 kOhm and its C1 108 pF, against the planned 22 kOhm and 18 pF (Clock Synthesiser Failures, 7.6 and 9.6). With 18 pF a 100 ps phase step overshoots by 17 to 20 ps inside the lock run's window; the larger C1 takes the overshoot and the integral path's tail down in proportion, at the cost of about 270 um square of MIM and a slower final settling (the behavioural DTC-sign check runs for 5 us). The larger R1 raises the loop gain by about 18 %, which the model bench will have to show inside the bandwidth row at every band and tuning end; that bench is not built yet.

The DTC's last stage is sized for equal delay through the phase detector's input buffers from refd and from fb, not for equal rise time (Clock Synthesiser Failures, 9.6).

## Documents

| Document | Contents |
| --- | --- |
| `doc/design_review.rst` | review findings of the plan, with the test that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/dmd.rst` | the dual-modulus divider |
