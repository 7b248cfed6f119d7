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

RESULTS_TABLE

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
