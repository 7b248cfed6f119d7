.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
Clock Synthesiser Failures
===========================

Each note gives what failed, its cause and the fix. The notes are grouped by
block, and the loop's own notes, kept at each step from the behavioural loop
to the transistor loop, come last.

1. Bandgap, bias and regulators
===============================

1.1 Bandgap stuck at part current
   The core settled at about 45 % of its design current. With equal R2
   resistors the state with both bipolars off balanced the amplifier at any
   small current after the start-up sense had let go. R2b is now 9 % shorter
   than R2a, so that state drives the current up.

1.2 Reference ripple
   vbg rejected vdd by only 26 dB at 3 MHz. A 500 kOhm and 4 pF filter now
   sits on the output, which drives MOS gates alone.

1.3 Regulator out of regulation at slow
   The output sat at 1.06 V at the slow corner, because the PMOS mirror
   diode needed 0.75 to 0.8 V and pushed the amplifier input into triode.
   The mirror is closed through an NMOS source follower.

1.4 Mirror ratios off by 1.8 times
   A 64 um single-finger transistor carried 14.5 times the current of an
   8 um one, not 8, through the kit's width dependence. Mirrored devices use
   equal finger widths (``ng``) everywhere since, in the VCO bias too.

1.5 Low-frequency rejection stuck near 30 dB
   Ripple on the amplifier's gate and tail coupled back through the
   reference input into the shared vbg. Each regulator has its own reference
   filter (100 kOhm, 7.8 pF) and tail-bias filter (400 kOhm, 4 pF).

1.6 Phase margin of 45 degrees with 20 pF of load
   A 140 Ohm resistor in series with the output capacitor adds a zero near
   100 MHz.

2. VCO
======

2.1 Varactor wired backwards
   The first C-V sweep had the drain on the tank. The varactor now has its
   gate on the tank and source and drain on vtune, so the frequency rises
   with vtune.

2.2 Swing and tuning gain
   At 4.5 mA into 2 nH the outputs reached 1.42 V, and the first 24 um
   varactor gave 18 to 31 MHz/V on the depletion tail. The tail is 3.1 mA and
   the varactor 70 um.

2.3 Fast corner missed fmin
   The best-case MIM moved the bank's low end up by 4 %, to 3.477 GHz. The
   coverage at typical was widened to 3.27 to 3.83 GHz.

2.4 Unequal band steps
   The top bit's step was 1.4 times the lowest one's, and the overlap fell to
   34 % at slow, because each bit's bias resistors add the same parasitic.
   Each bit's capacitor is 0.24 um longer than its binary value.

2.5 Bank plates biased from vdd
   Open switches let the plates swing to 1.74 V and tied the bank to the
   supply. The bank inverters run from the centre tap.

2.6 Supply cascode without headroom
   An NMOS cascode on the tail sink, meant to cut supply pushing, put both
   devices in triode at 1.14 V and was taken out again. The pushing stays
   open (section 9).

3. ILFD
=======

ILFD_NOTES

4. Divider and lane buffers
===========================

4.1 Divider would not divide
   With a hold gain below one and a symmetric start the latches settled at
   the balanced point. The loads and hold pairs were made larger, and benches
   start the divider with a small imbalance.

4.2 No headroom for a tail
   The ILFD output sits at vdd, so a stacked clock pair and tail did not fit.
   The clock is AC-coupled onto tail-less clock transistors, whose current now
   follows the clock amplitude and the corner.

4.3 Lane driver bias
   A 0.3 um PMOS bias diode held the drivers' PMOS on, giving 56 % duty and
   twice the current, and at slow NMOS leakage held the high level at
   0.93 V. Both bias diodes were resized for lower current density.

4.4 Slow AC-coupling settling
   The phase error drifted for 5 ns after start. The bias resistors are
   8.4 kOhm, which accepts about 35 % droop over a half period.

4.5 Mismatch of 1.1 degrees per lane
   The kit draws one 2 nm length spread per device, whatever its width, and
   on 0.13 um PMOS drivers and clock devices this dominated. Clock devices are
   0.2 um long and the PMOS drivers 0.15 um, drawn as two devices.

4.6 Lanes following the divider's output level
   The lane input tail sat at 0.23 V and gave -0.14 ps/mV at slow. Wider
   input pairs moved it up.

5. DMD
======

5.1 Converter latched
   A cross-coupled pair behind AC-coupled inverters overpowered inputs of
   ±0.15 V. It was removed, and the converter is now an AC-coupled NMOS pair
   with a mirror load biased from a divider at 0.75 vddt.

5.2 Slow and supply-sensitive feedback edge
   fb taken from a kit flip-flop lagged 536 ps (320 ps of clock-to-output at
   1.0 V), and a kit clock gate gave 455 ps and 0.83 ps/mV. fb is now the
   inverted clock passed by a NOR gate while the decoded state is held in a
   transmission-gate latch: 200 ps and 0.28 ps/mV.

5.3 Start-up drift
   Pulse sources starting at a rail charged the coupling capacitors with the
   full swing, and the fb delay crept for 20 ns. Bench clocks start from the
   common mode.

DTC_NOTES

7. Phase detector, pump and filter
==================================

7.1 Starved cascodes
   At 0.13 um the NMOS threshold is about 0.5 V, and the first cascodes
   starved the sink. Sources and cascodes are 0.5 to 1 um long.

7.2 Replica loop oscillation
   The replica amplifier drove the sink gate, which made two high-impedance
   nodes in its loop, and it rang at ±70 mV. It now draws the surplus current
   straight off the steering node.

7.3 Lost cascode
   Sharing one PMOS source between reference and pump left the pump cascode
   without degeneration: 12 kOhm of output resistance and -25 % up current
   at vtune 0.9 V. The pump has its own source.

7.4 Negative output conductance
   With the replica amplifier tied straight to vtune, the current rose with
   vtune while both switches were on, and the effective gain rose by 20 to
   26 %. A 100 kOhm and 0.2 pF low-pass feeds the amplifier; a larger replica
   capacitor was tried and gave memory across cycles instead.

7.5 Reset pulse and sampler offset
   A 55 fF capacitor on the reset net gave 0.98 ns pulses and was removed,
   since the kit clear is slow enough. The sampler decided 100 ps away from
   the pump balance through its flip-flop's setup time; an RC delay on its
   clock cancels most of it.

8. Logic and behavioural models
===============================

8.1 OpenVAF folding
   OpenVAF folded 2 (0.5 + 0.5 tanh(x)) to -1 at x = -30, which put the
   behavioural VCO one band high. A logistic function replaced it.

8.2 Brace expressions in B-sources
   ``{span*1e9}`` inside a subcircuit B-source gave 6e-20, and refd never
   rose. Bare parameter names were used, and those blocks later moved to
   Verilog-A, which also halved the CPU time.

8.3 Phase detector edges on time steps
   XSPICE edges fall on time steps, so the lock error depended on the step
   (0.82 against 0.29 ps). The behavioural PFD outputs follow the analog
   crossings, and the figure no longer depends on the step.

8.4 Reset after power-up in Icarus
   A reset set by a variable initialiser gives no edge, and ``$isunknown``
   of a concatenation returned 1 for known values. The testbench drives
   reset high then low, and tests the reduction XOR for x.

8.5 d_cosim settings
   ngspice reads a path after an equals sign in ``sim_args`` as an
   expression. The wrapper takes ``+settings=1`` and reads a fixed file name
   in the run folder.

LOOP_NOTES
