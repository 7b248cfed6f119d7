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

1.7 Resolved solver warnings taken as failures
   At the fast corner with worst-case passives the 10 mA loop-gain deck
   warned of a singular matrix at vbg in its first Newton pass, and gmin
   stepping then converged, yet the bench stopped on the warning. The
   bench now fails only on a singular matrix or a failed stepping that no
   later stepping resolves. Its search for a time-step failure also never
   matched ngspice's capitalised message, and it ignores case now.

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
   open and is on the pending list.

2.7 Tuning gain collapsed above mid-rail
   With the varactor gates at the tank's own 0.54 V, band 14 at typical
   gained 148 MHz/V between 0.3 and 0.4 V and 14 MHz/V between 0.6 and
   0.7 V (a sweep of the vco and ilfd cells by hand). The loop is preset to
   mid-rail, so it ran near lock with about a third of its planned gain, and
   the whole-loop lock run overshot to -45.6 ps and was still drifting at
   0.45 us. The gates are now AC coupled and held two NMOS diodes high
   (1.04 V at typical), which moves the transition to mid-window and lets
   it follow the threshold over corners. The same sweep then gave 57, 66,
   67, 66, 60 and 44 MHz/V over the 0.1 V steps from 0.3 to 0.9 V, and the
   varactor was narrowed from 70 to 24 um for that gain.

2.8 Varactor ripple on vtune
   The varactors' channels carry the 2f0 common mode, which put 12 to
   16 mV of ripple on vtune at the pump's output. The channels now reach
   vtune through 10 kOhm with 0.2 pF to vss inside the block (a pole at
   80 MHz). A first try with 2 kOhm and 1 pF doubled the loop's effective
   C2, cost phase margin and made the lock run overshoot to -35 ps, so the
   capacitor is small and the filter's own C2 is 0.2 pF smaller.

2.9 Local gain read through the divider's pull
   At the fast corner band 27 read 69.3 MHz/V at vtune 0.3 V against about
   60 in its neighbours. The divide-by-3 pulls the VCO, so its periods
   repeat short, long, long by about 0.6 ps, and the two runs of that pair
   held 3 and 4 periods after settling. Frequencies are now taken over
   whole groups of three periods, at the band ends too, which moved the
   band-end figures by at most 0.8 MHz.

2.10 Tuning gain falls at the top of the window
   The local gain at vtune 0.3, 0.6 and 0.9 V (``vco`` bench, schematic)
   spans 25.4 to 68.0 MHz/V at typical, 29.6 to 64.0 at slow and 15.4 to
   65.4 at fast over the bands in use, lowest at 0.9 V, and up to 3.9 times
   within one band at fast. The loop's bandwidth at the top of the window
   follows it (9.8). The varactor's transition is still to be spread over
   the whole window.

3. ILFD
=======

3.1 Common-mode oscillation at the fast corner
   With the tank capacitors across the outputs and the coil halves
   uncoupled, the common mode resonated near 2f0. The loop through M1-M2,
   L3 and M3 then oscillated on its own at 2.9 GHz and pulled the divider
   to half of it. The tank capacitors now go from each output to vss.

3.2 Lock phase wander
   With C1 at 1.2 pF (L3 resonance at 2.33 GHz) the lock phase wandered by
   up to 30 degrees peak-to-peak at about 100 MHz in the lower codes. C1 is
   0.29 pF, which puts the resonance at 2.6 GHz, above 2f0, where the gain
   from node a to the M3 gate is about 3.

3.3 Lock edges read inside the slip
   The bench takes a lock edge where the divider's phase has moved 60
   degrees from its value at the start of the chirp. A chirp that starts
   near one edge of the true range therefore reads a narrow window, and a
   chirp still locked at the end of its span stopped the bench at the fast
   corner in an earlier run. The band map was fitted again at typical
   (slope 0.3492, offset 2.0495), and every corner now gives its figures
   (README, Results). Edges are now taken at the slip (3.4, 3.5).

3.4 Edges read beyond the static edge
   At a chirp of 3e15 Hz/s the divider slips 0.7 to 0.8 % past its edge,
   because it lingers near the lost lock point, and the rule of 3.3 kept
   about half of that, so ranges read wide (6.44 % at slow, where the edge
   at zero rate gives about 5.5 %). Each chirp now starts at three times
   the code's free-running frequency, and each edge comes from the slips
   of chirps at 3e15 and 1.5e15 Hz/s, extrapolated to zero rate as the
   rate to the power 2/3. At typical, four rates on code 7 put the result
   5 to 10 MHz inside the zero-rate edge.

3.5 First slip missed
   One slip moves the phase by exactly a third of an output cycle. Just
   past code 7's upper edge at typical, the half-rate chirp dwelt 0.332
   cycles from its start, and a whole-slip test waited 12 MHz for the
   second slip. A slip is now taken at three quarters of a slip.

3.6 Locking range below 6 % at slow (``ilfd_range``, attempt 1)
   With the edges of 3.4 the slow codes read 5.15 to 5.80 %, and 5.05 to
   5.72 % once the divide-by-2 of 4.7 loaded them. M3 at 1.5
   times its width (90 um, 2.2 mA) gave 7.16 to 7.21 % at slow with a
   tracking margin of 1.07 %, but at fast code 8 then locked in two states
   with lower edges near 3.33 and 3.43 GHz, and the tracking margin there
   fell to -0.25 %. The change was taken back, and the row stands on the
   pending list with its figure.

3.7 Half-rate chirp started in a region of phase wander
   At fast the half-rate chirps of codes 8 and 9 started halfway to the
   full-rate chirp's onset, inside a region where the phase wanders by
   about 26 degrees, and slipped 135 and 140 MHz before the full-rate ones.
   Extrapolated to zero rate the pair put the upper edge at 3.54 GHz, a
   range of 1.13 % and a tracking margin of -2.76 %. A pair further apart
   than 1 % is now run again from the full-rate chirp's own start, which
   gave slips 2 to 4 MHz apart and a range of 9.71 % at fast, and a pair
   that still disagrees gives the slip nearer the start, uncorrected.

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

4.7 I/Q error of 2.38 degrees at slow (``iq_error``, attempt 1)
   The worst of twelve samples read 2.383 degrees at slow (sample 8, lane
   4). That sample, rerun with single devices put back to their mean by
   ``alter`` (which keeps every other device's draw), gave 0.70 degrees
   from the divider and 1.68 from the lane's own devices. The largest
   shares were the length of one 0.15 um driver PMOS (0.50), the
   thresholds of the lane's input pair (0.24 and 0.20) and of a driver
   NMOS (0.23), and the thresholds of the divider's hold clock transistors
   (0.49 and -0.29). The driver PMOS is now eight 1.9 um copies and the
   NMOS two 4 um copies, and the clock transistors are 11 by 0.3 um with
   360 fF of coupling. The row then read 1.121, 1.374 and 0.942 degrees
   (typical, slow, fast), and 1.172, 1.696 and 0.985 degrees in the
   sign-off run with the DMD of 5.4 as a load, whose own devices changed
   the draws again. The added copies change every device's draw, and
   the rms over the 48 lane values hardly moved (0.66 degrees at slow), so
   part of the margin rests on the draw. The lane input pairs' thresholds
   now dominate.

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

5.4 Prescaler of its own flip-flops
   The kit flip-flops were replaced by three TSPC flip-flops of nine
   transistors, with the next-state gate inside the first one, which took
   the block from 128 to 59 transistors. With 0.5 um pull-downs in the
   decode NAND the held decode node shared charge with its output when the
   latch opened, and at slow the fb delay rose to 241.4 ps and its supply
   sensitivity to -0.414 ps/mV. The pull-downs are 1 um. The first TSPC
   sizing also put more gate on the clock than the Q dummy copies, and its
   clock devices were narrowed to match.

5.5 No operating point with dynamic flip-flops
   With its clock at a DC level the dynamic chain has no single DC state,
   and the whole loop's operating point failed. The block carries an
   ``.ic`` for its state 100, which sets the operating point only.

6. DTC
======

6.1 Binary carry in the fine stage
   The first fine stage gave a mean step of 2.77 ps but 11.86 ps at the
   major carry. Its switch gates float between strobes and are lifted by
   the rising edge, and the upper bits had equal write switches and hold
   capacitors, so the bits were not lifted by the same share. Write
   switches, load switches and load capacitors now all double with the bit
   from the minimum switch, and the hold capacitors are gone. The largest
   step is 3.1 ps at typical and 6.5 ps at slow (README, Results).

6.2 Supply sensitivity of the fine loads
   The NMOS load switches pass the rising edge only up to vddt less a
   threshold, so the fine loads follow a difference of thresholds rather
   than the tap gates, and the delay moves 4.2 ps per mV of vddt at typical
   and 6.4 at slow. The timing regulator's rejection (39 to 42 dB up to
   2 MHz) holds this for now. A fine bank whose loads see the full swing is
   still to be built.

6.3 Delay that remembers the reference's low time
   The input differentiator's node starts each edge from what is left of
   the previous falling edge. After a low time of 5.67 ns in place of
   4 ns it starts 75 mV higher, and the first stages switch 46 ps sooner
   at typical (DTC on its regulator, run by hand). With a steady reference
   this is a constant, but the lock run's phase switch made its first
   closed-loop edge 48 ps early, and the start check failed at 52.5 ps.
   The lock run now gives the DTC two edges of the new phase before the
   loop closes. A shaper whose start level does not depend on the
   reference's duty cycle is still to be built.

6.4 Fine bank rebuilt with unary segments
   The bank of 6.1 still passed the edge through NMOS switches. Each unit
   is now a PMOS gate on ra1 whose source and drain line is driven high to
   add its load, so no switch sits in series with the chain, and cf4 and
   cf5 are decoded into three unary segments of 16 units beside four
   binary bits. A first unit of 0.15 by 0.3 um gave only 0.66 ps and was
   sized to 1.7 um. At the strobe the loads switching off kicked ra1 to
   -0.19 V, and the next edge moved by up to 30 ps with the code before
   it, so an NMOS clamps ra1 while the strobe is high (0.1 to 0.4 ps of
   memory after that). Segment hold gates scaled with the weight could not
   be charged before the strobe rose, and a segment stayed half on, so the
   hold gates are small and only the line drivers scale. Half of the bank
   on ra3 shortened the first coarse step to 123 ps and went back to ra1.
   With floating hold gates the operating point failed, and weak keepers
   hold them. The largest step is now 3.71, 4.31 and 3.64 ps (typical,
   slow, fast) with a fine span of 1.38, 1.29 and 1.57 coarse steps.

6.5 Supply sensitivity not lowered
   The delay still moves -4.9, -6.4 and -3.4 ps per mV of vddt (typical,
   slow, fast), about 0.16 % of the delay per mV, the same share as the
   old bank, so the chain sets it rather than the fine loads.

6.6 No output at slow and -40 degrees C
   At the slow process and -40 degrees C the chain gave no edge after the
   second reference edge, and ra1 peaked at only 0.37 V on steady edges
   (0.94 V on the first edge after the operating point). The fixed load on
   ra1 and the settled shaper's shorter pulse are the likely cause. It is
   not mended and stands on the pending list.

6.7 Coarse line bent by the fine node and the muxes
   The coarse steps behind the fine node ra1, which carried the 63 load
   gates, were 160.8 ps against a mean of 150.5 ps, and the model's code
   table bent +20.6, +35.0 and -13.4 ps from a straight line (typical,
   slow, fast). The dtc bench now prints coarse_bow_ps, the largest
   departure of the coarse codes at fine code 0 from the line through
   codes 0 and 15, which read -9.25 ps at typical on that netlist, with
   coarse steps of 148.6 to 160.2 ps. The bank was moved to its own node
   behind its own buffer, with a plain inverter restoring its edge before
   the chain, and the two stages that followed ra1 were removed. The line
   still read -6.87, -10.41 and +4.51 ps (typical, slow, fast), with steps
   of 149, 156 and 153 ps in every group of four at typical, because the
   two-level muxes loaded the taps upstream of the selected one by code.
   One-hot muxes, the drains of an off switch on every untapped odd stage
   of section B (an NMOS as wide as both devices of a switch), and a dummy
   stage behind tap 3 brought it to +1.27, -1.22 and -0.80 ps (typical,
   slow, fast) and +2.45 ps at slow and -40 degrees C. The coarse steps
   are now 148.4 to 150.8 ps at typical and 204.7 to 209.6 ps at slow and
   -40 degrees C.

6.8 Code register written at the last tap
   The strobe opened as the pulse left the last tap and closed when a
   weak device discharged its node, and at slow the last tap returned
   6.047 ns after the reference edge, later than the 5.4 ns of the
   interface rules (Clock Synthesiser Architecture, section 3). A master
   and slave register clocked from the last tap was tried first. It met
   the dtc bench at every corner, but its slave was open at the operating
   point, so the mux selects hung on the chain's own end, and the
   operating point of the lock bench's DTC run failed at slow. Each of the
   ten bits is now a transmission gate into a hold gate, written by a
   strobe of three inverter delays (0.35 ns at typical, 0.45 ns at slow
   and -40 degrees C) that starts as the pulse leaves the last tap and
   ends by itself. The strobe is low in every static state. That
   operating point (lock bench's DTC deck, by hand) is now found by gmin
   stepping at slow and fast and by source stepping at typical. At slow
   and -40 degrees C a weak segment decoder let a segment's lines fall
   only during the next edge, which came 64 ps late, and write gates of
   0.3 um were too slow for the wider decoder behind them. The decoder is
   now three times wider and the write gates are 1 um. The bench changes each code 0.2 ns after a
   reference edge through kit buffers, and code_follow_ps, the largest
   difference between the delays after jumps across the range and the
   table's delays of the same codes, is 0.12, 0.19 and 0.11 ps (typical,
   slow, fast) and 4.28 ps at slow and -40 degrees C, where code 0 after
   the full code comes late because the register writes 6.3 ns after the
   reference edge. It was -2.85 ps at typical before. The last tap now
   returns 3.318 to 4.002, 4.126 to 4.932 and 2.651 to 3.233 ns after the
   reference edge (typical, slow, fast), and 4.672 to 5.537 ns at slow and
   -40 degrees C. The 5.4 ns limit is missed at slow and -40 degrees C,
   and the lower end of 3.5 ns at typical and fast, because the code moves
   the last tap by 0.6 to 0.9 ns and the chain runs 1.7 times slower at
   slow and cold than at fast. At fast the logic's code is still for
   1.65 ns before the strobe. With this register the whole transistor loop
   (cycles bench at typical, both runs) gave no count or sign error over
   its ten cycles.

6.9 Pulse generator at slow and -40 degrees C
   At slow and -40 degrees C the differentiator's node started each rising
   edge 0.15 V below ground and peaked at 0.75 V, so the half stage behind
   it pulled its output down only to 0.26 V, the fine node reached 0.44 V
   and no edge left it (hand run). A NAND now starts the pulse on the
   reference edge at full swing, and two more end it once the fine stage's
   output has fallen, holding until the reference falls. The pulse is then
   only as long as the fine stage needs at its code, about 0.6 ns at the
   last tap at typical and 0.9 ns at slow and -40 degrees C. The leading
   edge no longer depends on the reference's low time (6.3). With the
   rail at its full value the operating point at slow and -40 degrees C
   ran to NaN through gmin and source stepping, so the dtc bench ramps the
   timing rail from zero over 0.3 ns and places the first edge 5 ns later.
   With only gates on the reference pin behind the bench's 50 Ohm, trap
   integration stopped on a time step too small at a reference edge (at
   165 ns at typical and 133 ns at slow and -40 degrees C), and a 50 fF
   MIM on the pin ends it (the first DTC had 96 fF there). The dtc bench
   now runs at slow and -40 degrees C (6.6): range 3.3187 ns, largest fine
   step 3.469 ps, 238 CPU seconds. The fine stage spans only 1.02 coarse
   steps there (1.42, 1.24 and 1.63 at typical, slow and fast), because
   the fine delay is set by rppd and gate capacitance and the coarse step
   grows to 207 ps.

6.10 Kick of the fine lines
   With the register updating while the chain is idle, a segment's lines
   rising kicked the fine node to 0.5 V for 0.2 ns at typical, close to
   the restoring inverter's threshold, where it would launch a false edge.
   An NMOS clamp gated by the pulse generator's output holds the node
   between pulses and pulls it down at the pulse's end. The kick is now
   0.13 V at most (hand runs at typical and at slow and -40 degrees C).

6.11 Supply sensitivity
   The delay moves -4.52, -6.04 and -3.09 ps per mV of vddt (typical,
   slow, fast) and -9.33 ps per mV at slow and -40 degrees C, against the
   plan's 2 ps per mV (-4.85 ps per mV at typical before). The chain's
   stages still set it, and they were not changed.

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
   the pump balance through its flip-flop's setup time; a delayed clock
   cancels most of it (now a buffer loaded by 4.5 fF, see 7.7).

7.6 Overshoot past the lock run's window
   With R1 22 kOhm, C1 18 pF and C2 0.9 pF the linear loop overshoots a
   100 ps start by 17 to 20 ps between 0.25 and 0.5 us, so the worst error
   of the last 32 cycles of a 0.45 us run sits at the 20 ps limit before
   any static or pattern error is added. C1 is now 54 pF, which brings the
   overshoot near 0.45 us to about 7 ps at the same bandwidth and raises
   the phase margin to about 75 degrees. The price is a slower, smaller
   tail: the behavioural loop takes about 1.9 us to come within 2 ps, so
   the DR-1 check ran for 3 us. R1 was later raised to 26 kOhm and C1 to
   108 pF (9.6); with 108 pF the behavioural loop at alpha 0.703 was still
   2.2 ps off at 3 us, and the DR-1 check now runs for 5 us.

7.7 Static phase error from the phase detector's clocks
   In the whole loop the error settled near -42 ps, of which 28 ps was the
   up flip-flop's clock-to-output delay exceeding the dn one's. refd drove
   the up clock and the sampler's RC delay, and that RC held the clock's
   last 15 % back for 300 ps, while the pump bench drove both inputs from
   ideal sources and saw no skew. Each input now has its own buffer with
   one flip-flop clock on it, and the sampler has a third buffer. A buffer
   still moves 0.3 ps for each ps of difference in its input's rise time,
   and refd rose in 108 ps against fb's 91 ps. Widening the DTC's output
   inverter slowed the mux node before it and made refd slower (119 ps),
   so the DTC now ends in three inverters, the last one sized for 91 ps
   (and later for equal buffer delay, 9.6).

7.8 No operating point with free flip-flops
   With the input buffers in place neither the DTC bench nor the whole
   loop found an operating point (gmin and source stepping failed at the
   up flip-flop). The reset loop through two free flip-flops has no single
   DC state. The preset now also holds both flip-flops clear.

7.9 Pump balance set by the order of up and upb
   With the phase detector's own flip-flops, upb one inverter after up put
   the pump's balance near +100 ps, and upb one inverter before up with a
   1.0/2.0 um inverter near -40 ps, through how long each steering node
   floats at switching. A 0.7/1.1 um inverter gives 2.25 ps at typical.

7.10 Hysteresis of the sense-amplifier sampler
   Loaded straight by the NAND SR stage, the latch kept its last decision
   over 4.7 ps, because a NAND input's capacitance follows the held state.
   Two inverters on each output brought it to zero at the bench's 0.125 ps
   resolution. A 20 ps maximum time step also showed 2.34 ps of hysteresis
   that came from the step's history, and the sampler runs use 10 ps.

7.11 No operating point once the band lines lost their buffers
   With the static control lines straight to their blocks and the SR stage
   free, the loop's operating point failed. One NMOS that clears the
   stage's held node on pre mended it.

7.12 Up and down currents apart at the window ends (L-6, attempt 1)
   Up and down differ by -3.9, -11.6 and -2.2 % at typical, slow and fast
   (worst of vtune 0.3 and 0.9 V, ``pump`` bench). The replica amplifier is
   one weak-inversion pair with a fixed tail, so its input difference
   follows the current it must draw, and the replica sits +32, -20 and
   -38 mV from vtune at 0.3, 0.6 and 0.9 V (typical). A PMOS diode load on
   the pair made it worse and was taken out. A second gain stage ahead of
   the pair is still to be built.

7.13 Pump bench stopped at both crossings
   At slow and -40 degrees C the pump bench's search run found no operating
   point (the time step fell too small at the bandgap's npn13G2 at the
   initial time point), and at fast, 125 degrees C and 1.14 V its static
   balance did not cross zero within the +-30 ps of offsets it searches.
   Neither cause was looked into further. Both stand on the crossings'
   pending row.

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

8.6 Image path in capitals
   ngspice lowers the case of the paths in ``sim_args``, so a copy of the
   project under a folder with capitals ran the lock bench with no logic:
   Icarus could not open its image, and the run went on with the DTC and
   the divider's control held. The lock bench now fails unless the log
   shows the logic taking the placed word, gain and ratio, as the
   behavioural loop bench already did.

8.7 Calibration failure never raised
   Sign-LMS pressed against a limit still steps off it now and then, which
   cleared a count of updates spent exactly at the limit. A coefficient
   within 16 LSB of its limit now counts as sitting there, and the counts
   clear while calibration is off so that the sticky bit can be cleared.

8.8 Band step of 3,400 cells
   The first band step from the absolute target used combinational
   multipliers and a barrel-shift divider (3,407 cells in Yosys). Shift-add
   products and a shifting divisor take 22 cycles and 1,547 cells.

8.9 Lock declared with the loop 0.01 % off
   With 16 windows of 256 cycles to declare lock, a loop 0.01 % off slips
   only once in 39 windows, so 16 clean windows do occur and lock was
   declared and then dropped at the next slip. Lock now needs 64 clean
   windows (131 us), and a search restarts after 128 windows without lock.

8.10 Fitted filter with a negative C2
   The model's first filter fit ran with the VCO and the idle pump on
   vtune, whose loads sit behind their own resistors (10 kOhm in the VCO,
   100 kOhm at the replica's sense input), and a three-element fit read
   their loss as R1 and gave C2 = -2.18 pF. The filter is fitted alone, and
   the load capacitance measured at 1.65 MHz is added to C2 (1.43 pF in
   all at typical against the filter's own 0.7 pF).

8.11 Overwritten globals in the model bench
   ``dict with`` on the filter and case dictionaries replaced the bench's
   ``cpu`` and ``kvco`` variables, and the bench printed 61 s of CPU for
   about 320 s. Values are read with ``dict get``.

8.12 Local gain read low over a short window
   Over 3 ns after 2.2 ns, band 20 at 0.9 V gave 25.1 MHz/V, against 28.2
   over 6 ns after 8 ns and 27.5 over 20 ns after 20 ns. The model's gain
   points use 6 ns after 8 ns.

8.13 Sampler model without an operating point
   The first sampler model, ramps that charge at 1 V/ns while their input
   is high and discharge while it is low, had no conductance at the
   operating point when fb started high, and ngspice reported a singular
   matrix at the fb ramp. Each ramp now leaks through 1 uS. Its logistic
   steps of 0.5 mV overflowed ``exp`` and gave NaN, so their argument is
   limited to +-60.

8.14 Sampler decision 2 ps late
   The sampler model's master followed the fb ramp for about 3 ps past its
   nominal moment, because its conductance fell over a 2 ps edge against a
   1 ps time constant, and a fb edge 5 ps after refd read as early. With a
   0.1 ps time constant and a 0.5 ps edge the excess is 1.3 ps, which the
   threshold takes back. The model now decides within 0.5 ps of its
   threshold at trim codes 4, 8 and 11 (the model's own tests).

8.15 Floating vtune with the whole logic in the model
   With the whole control logic driving the preset, d_cosim gave ``pre``
   its low level at the operating point, before the logic's first event,
   so vtune floated and the operating point failed. The harness now ORs
   the logic's ``pre`` with the inverted reset, which is how the logic
   itself sets ``pre`` in reset.

8.16 Cost of the model with the whole logic
   5 us of the model loop with the whole logic cost 35 CPU s at a 50 ps
   step limit, 7 s a us, about 900 time points a reference cycle at
   150 us each. The points cluster at the reference edges (ramp
   discharges, code edges, the sampler and the PFD), not at the step limit,
   and a flat-topped clock wave removed only 12 % of them. The logic's
   d_cosim alone costs 57 us a point. A cold start needs about 80 us of
   band search and 131 us of lock qualification, about 25 CPU minutes at
   that rate.

8.17 Lock dropped as soon as it was forced
   The model's calibration run forced lock 400 cycles after the start,
   while the lock detector's first window after the preset was still open.
   That window held the release's edge count, so it slipped and lock
   dropped at 4.18 us. Lock is now forced 560 cycles after the start, once
   that window has closed.

8.18 Calibration judged before the trim settled
   Started from code 7, the trim stepped to 8 in its first window, while
   the gain was still 3 % off and the error spread over about +-25 ps. It
   came back to 7 two windows later, after the gain had converged, and a
   3,000-cycle run ended before that. The run is now 5,200 cycles, and
   convergence must come one trim window (1,024 cycles) before its end.

8.19 Trim dithering between two codes
   At slow the trim went 8, 9, 8, 7, 8. Once the gain has converged the
   error spreads over about +-2 ps, less than the 4.3 ps trim step, so
   neither code keeps ``early`` within its tolerance. The logic takes each
   reversal as settled, and the LMS pauses for a window after two steps
   the same way. The model bench counts a trim within one code of its
   final value as converged.

8.20 Trace lines hidden behind the progress report
   ngspice's progress line ends in a carriage return, and a trace line of
   the logic that followed it on the same line was skipped. The log is also
   split at carriage returns. This was mended before any figure depended
   on it.

8.21 DTC bow left after calibration (``frac_spur`` and ``jitter``, attempt 1)
   The coarse steps from code 0 to 2 are 160.8 ps against a mean of
   150.5 ps at typical, which bows the coarse line by +20.6 ps (+35.0 ps at
   slow). In the fine bank the binary codes of the first and last segments
   step 4.1 ps against 3.0 to 3.2 ps in the middle two, and the steps
   across the segment boundaries are +2.6, -0.6 and -1.1 ps. Gain and ratio
   fit a straight line, so the bow stays as an error that repeats with the
   residue: -36.69 dBc and 6.13 ps of deterministic jitter at slow beside
   2/3 (alpha 0.6675). Not mended.

8.22 DTC noise runs without an operating point
   The DTC's pinned noise runs took 521 CPU s, because Newton and gmin
   stepping failed at every operating point on the DTC's latches. Alternate
   stages are now pinned together, and the deck steps the sources alone,
   which takes 37 s.

8.23 Kick phases in two clusters
   The VCO's charge kicks were spaced 15.618 periods of the expected
   3.527 GHz, but the band ran at 3.501 GHz, so the spacing came out at
   15.50 periods and the kicks fell in two clusters of phase. The budget
   now measures the band's frequency first and fails when the phases
   leave a gap wider than a quarter cycle.

8.24 Pump noise scaled by its duty throughout
   The pump's on-state noise was first scaled by its duty at every
   frequency, which gave 0.97 ps at typical. Slow flicker is averaged over
   each period and scales with the square of the duty, while the wideband
   floor scales with the duty, which gives 0.41 ps.

8.25 Edge jitter over the whole swing
   The first estimate of a stage's edge jitter integrated its noise over
   the whole swing. Only the charge gathered from the start of the edge to
   its crossing moves the crossing, which is half that time.

8.26 Model loop too slow for the logic bench
   The whole-logic model loop cost 49 ms a reference cycle (about 900 time
   points), so one cold start would have taken about 21 CPU minutes. The
   logic bench runs an event-driven copy of the fitted loop instead, in
   which only the filter is analog: an XSPICE oscillator that follows
   vtune and the band, the DMD's state machine in gates, and the phase
   detector, sampler and DTC as gates and selected delays. It costs about
   20 time points and 2.4 ms a cycle. Both models settled to the same
   vtune (0.552 V at typical), and no phase trajectory comparison was made.

8.27 Registers of the d_cosim image never reset
   The image took no reset edge from the low level it found at its start,
   so its registers were never reset in the logic bench. The bench drives
   reset high, then low, then high. The register list was then read at the
   first rising level and written inside the reset, so a falling reset now
   stops the list, and the next release starts it again.

8.28 XSPICE oscillators stuck at their first level
   For some start phases (the VCO at 178.9 degrees, the reference at 180
   degrees in every run at fast) an oscillator of the event-driven loop
   stayed at its first level. Both now start half a cycle before their
   first edge, and the VCO's start phase comes from a short burst of extra
   frequency before the reset ends.

8.29 Time reversal in d_cosim
   d_cosim cannot go back in time, so every step the solver rejected gave a
   time-reversal error. Steps were rejected at the pump's 10 mV rail fade
   after the preset, and with a held VCO whose vtune sat at a rail. The
   fade spans 50 mV, a held VCO's pump is left off vtune, the largest step
   is 1 ns with ``xtrtol`` 50, and any reversal fails the run.

8.30 Sampler offset beyond the trim's reach (``logic_bench``, attempt 1)
   With +30 ps of sampler offset the trim sat at 0 and calibration failed at
   91.6 us (gain -1.01 %), and with -30 ps it sat at 15 and failed at
   83.4 us (gain +3.36 %). The trim reaches -24.5 to +21.4 ps at typical in
   3.06 ps steps. With +-5 ps the gain settled within 0.11 % with the status
   clear. A wider trim (larger steps or a fifth bit) is the next attempt.

8.31 DTC-sign check twice as slow
   The behavioural phase detector gained the sampler model (8.13, 8.14),
   and the carrier-level behavioural loop of the DTC-sign check, which
   carries that detector, took about 10 minutes a run in the sign-off run
   against about 4.5 before. The planted fault runs the check twice, so
   the fault stage took 21 minutes and CI's wall time rose past 75 minutes.
   Not mended.

9. Whole loop
=============

These notes follow the whole transistor loop at typical (the ``lock``
bench), from its first run on a clean clone to the present one.

9.1 Control buffers missing from the run's netlist
   The netlist that signoff writes for a bench holds only the kit cells of
   the listed blocks, so the ``sg13g2_buf_1`` that the assembly places on
   each control line was unknown. The assembly now writes the kit cells
   that it places into the run folder.

9.2 Operating point
   With the flip-flops of the phase detector free, the operating point was
   found only by luck, and after the detector gained its input buffers it
   was not found at all (7.8). The preset now holds the detector clear, and
   the run also starts up and dn at 0, because a detector left set pulls
   vtune off the preset for a filter time constant.

9.3 Start error of 52.5 ps
   The run measured 52.5 ps against the intended 100 ps and stopped. The
   first closed-loop edge came 48 ps early out of the DTC, after the longer
   low time that the reference's phase switch gave it (6.3). Two edges of
   the new phase now precede the loop's close.

9.4 Slow loop and drift
   Near the mid-rail preset the VCO gained about 14 MHz/V (2.7), and the
   error was still drifting at -45.6 ps when the run ended. The varactor
   was rebiased.

9.5 Static error of -42 ps
   With the VCO mended the error settled about a constant -42 ps, of which
   28 ps came from unequal clocks in the phase detector (7.7). With buffers
   in the detector it settled near -21 ps (worst 25.6 ps over the last 32
   cycles), of which about 5 ps is left of the same skew and about 10 ps is
   the loop's own overshoot (7.6). The slower ``refd`` edge (7.7), the
   ripple on vtune (2.8) and C1 (7.6) were then mended together.

9.6 Error of 25.3 ps: detector skew and the integral path's tail
   With the varactor rebiased and R1 at 26 kOhm the error settled near
   +21 ps (refd after fb) with a pattern of about 4 ps either way, and
   the worst of the last 32 cycles was 25.3 ps. Two causes were found.

   The up clock came 5 ps after the dn clock for the same 50 % crossing
   of refd and fb (108.0 against 102.9 ps through the input buffers). The
   loop's refd and fb waveforms, replayed into the detector alone,
   reproduced both delays, and swapping them swapped the delays: refd
   rose faster than fb (56 against 61 ps, 20 to 80 %) but had a slower
   top, which the buffer follows. The DTC's last PMOS went from 1.3 to
   1.5 um, which gave 103.3 ps against fb's 102.9 ps on the same replay
   of the DTC alone, and 0.8 ps of skew in the whole loop.

   The C1 node was still 6.5 mV below the tuning voltage that holds the
   frequency, so 0.25 uA still flowed into C1 at 0.45 us, which the pump
   draws from about 10 ps of error. About 3.9 mV of it is the charge that
   the step's approach took off C1, and 3.4 mV is a tuning voltage in
   lock above the one at which the open-loop run measured the frequency;
   the cause of that shift was not found. Stretching the open-loop part
   from 44 to 100 ns moved the frequency that it measured by only 43 kHz
   (0.6 mV), in a pair of runs that were stopped after their open-loop
   part because the logic had not loaded (8.6). A larger C1 takes the
   first part down in proportion. With the DTC stage mended, four lock
   runs were started at typical: C1 54 pF gave 20.72 ps and C1 108 pF
   gave 18.04 ps; the two with C2 at 1.2 pF (C1 54 and 108 pF) were
   stopped unfinished to give the others the cores, and gave no figure.
   C1 is now 108 pF.

   A replay of the loop's detector edges into the pump with vtune held
   by a source put the pump's balance near -5 ps, against about +10 ps
   in the loop, where vtune swings by 28 mV peak to peak around each
   pulse. How the pump's output moves with vtune during the pulse is
   left for the pump's polish.

9.7 State before the phase detector, DMD and DTC were rebuilt
   With the DTC stage and C1 mended, the previous sign-off run gave
   18.038 ps at typical (schematic, start error 97.212 ps, drift 0.566 ps
   over the last 32 cycles), against the 20 ps limit. The error settled
   near -13 ps (fb after refd) with a pattern of about 4 ps either way from
   the DTC without calibration, and the integral path's tail was still in
   it at 0.45 us.

9.8 Present state
   With the phase detector's own flip-flops and trimmed sampler, the DMD's
   TSPC prescaler and the segmented DTC bank together, a lock run at
   typical on a clean clone gave 12.719 ps (start error 97.279 ps, drift
   3.427 ps, 22.387 mW, schematic), where each change alone had given
   17.7 to 19.3 ps. That run's model comparison stopped because the
   model's pump deck still placed the phase detector without its trim
   ports. The comparison, run again by hand on the same trajectory with
   the mended deck, agreed within 8.7 %. The sign-off run of this revision
   gives the figures in the README.

9.9 Bandwidth short at the top of the tuning window (``bandwidth``, attempt 1)
   The fitted model gives phase margins of 64 to 70 degrees but a
   bandwidth of 0.74, 0.93 and 0.15 MHz at typical, slow and fast, worst at
   vtune = vdd - 0.3 V, where the VCO's local gain falls to 28 MHz/V at
   typical and 5 MHz/V at fast (2.10). At vtune 0.3 V the same bands give
   1.18 to 1.67 MHz. The loop's effective C2 is also 1.43 pF, not 0.9,
   because the VCO port and the pump's replica input add 0.7 pF. Spreading
   the varactor's transition over the window (several varactors biased a
   step apart) is the next attempt.

9.10 No operating point for the ten-cycle run at slow
   The whole loop's operating point failed at slow on band 14 with the
   ILFD outputs set, with and without KLU. gmin and source stepping both
   failed while the phase detector's latches ran away. A 1 TOhm shunt on
   every node found it on band 14 but not on band 7. The ten-cycle deck
   now finds its operating point on band 14 with the shunt, and moves to
   the run's band 0.1 ns into the open loop.

9.11 Preset band out of range at the corners
   Band 14 ran at 3.404 GHz at slow (alpha 0.539) and 3.695 GHz at fast
   (alpha 0.926), outside the word range. The ten-cycle run now takes, at
   each corner, the band nearest the middle of the range (3.534 GHz) from
   two VCO probe runs.

9.12 Open loop too short at fast, too long at typical
   On band 14 at fast the output period still drifted 0.154 ps at 44.2 ns,
   against the placement's 0.1 ps, so the open loop runs to 60 ns at slow
   and fast. At typical 60 ns failed the placement instead: vddt creeps up
   about 1 mV between 40 and 57 ns, and the DTC's code-0 delay moved
   2.16 ps against a 2 ps limit. Typical keeps 44.2 ns.

9.13 Ten cycles against the model (``model_agreement``, attempt 1)
   The ten-cycle runs read 23.44 % at typical and 30.12 % at slow against
   20 % (12.11 % at fast). The transistor error jumps back by 8 to 12 ps
   after each divide-by-4 cycle (typical cycles 4 and 7, slow cycles 3
   and 7), which the fitted model, with mean coarse and fine DTC steps,
   does not show. Over ten cycles the model corrects only 35 to 40 ps, so a
   10 ps pattern alone is 25 to 30 %. DTC nonlinearity or memory at the
   code wrap is the likely cause. The DTC codes were not recorded, so this
   is not proven. The sign-off run of the merged tree, whose model has the
   sampler of 8.14, read 26.97, 30.78 and 15.92 %. The next attempt fits
   the model's DTC from its code table.
