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

1.8 Bandgap start-up at slow and -40 degrees C (CR-6)
   The pump bench stopped on its first time point at slow and -40 degrees C
   with the bandgap's npn13G2 named as the trouble, the bandgap reached its
   operating point only through gmin stepping, and its start-up rested on
   the 9 % shorter R2b of 1.1 and a 0.6 uA pull-up. The start-up now senses
   the core itself. XQsense copies the current of XQa, which is nil in the
   state with both bipolars off, and four times that current is held
   against a 0.12 uA sink and, until release, a 2 uA one. Below that
   level kick pulls the mirror gate down, and a 1 pF capacitor on the
   sense node delays re-engaging by about 5 us. R2b equals R2a again, R1
   went from 34 to 38.5 um to take the PTAT share back, and R3 from 132.7
   to 151.9 um. Self-heating of the three npn13G2 is off (``selft=0``),
   because their thermal node gave a NaN that stopped the transient as
   XQsense turned on during the ramp, and at a few microwatts each they
   warm by less than 0.05 K.

   The new ``bandgap`` bench ramps vdd from zero in 10 us and in 1 ms
   through 10 Ohm and 100 pF, with the regulators' and the pump's input
   devices on vbg, and fails on any gmin or source stepping. It starts from
   all nodes at zero (``uic``), because the kit's npn13G2 asks for gmin
   stepping at exactly zero bias, even as one diode at 125 degrees C. The
   table gives its figures over the three corners and both crossings,
   before on the old netlist and after on the new one.

   ================  ===============  ===============  ==================
   Figure            Before           After            Worst after
   ================  ===============  ===============  ==================
   vbg               0.5973-0.6018 V  0.5975-0.6025 V  +0.42 %, slow -40 C
   Settling, 10 us   47.8-71.1 us     48.2-71.7 us     slow
   Releases          0 or 1           1                every case
   Injector current  18.8 nA          1 pA             fast, 125 C
   Power             29.1-41.7 uW     28.7-39.2 uW     fast
   ================  ===============  ===============  ==================

   Two faults were met on the way. With the injector pulling the mirror
   gate to vss, the 1 ms ramp stopped near 0.7 V of supply at every corner
   but fast, 125 degrees C and 1.14 V. There the amplifier cannot pull the
   gate below its own tail, so the released core fell back, re-engaged and
   released again every 0.4 us until the time step collapsed. The injector
   now pulls the gate only to the tail, so the core holds whatever state
   injection reaches. At fast, 125 degrees C and 1.14 V the leakage of
   the old injector had held vbg up by 4 mV, and without it vbg fell to
   0.5927 V. A longer XMoff, which leaks into the same gate, and R1 of
   38.5 um brought the spread back.

   The old bandgap also started in this bench, so the pump bench's stop
   was looked at by hand. With vbg from a 0.6 V source in place of the
   bandgap its deck still finds no operating point at slow and -40
   degrees C, at the phase detector's refd input, and with the detector
   left out at the VCO's bias input ib. With both left out the deck with
   the new bandgap reaches its operating point. The pump bench still stops
   at that crossing (3.8 CPU s), and ngspice still names the bandgap's
   npn13G2, for reasons outside the bandgap.

   In the regulator bench at typical, vbg moved from 0.5994 to 0.6002 V,
   vddt from 1.0016 to 1.0028 V and vddl from 0.9972 to 0.9984 V. The
   rejection of vbg stayed at 44.7 dB at 0.5 MHz (44.8 dB before).

1.9 Supply rejection short on the timing and lane rails
   The timing rail must reject 43 dB up to 2 MHz and the lane rail 23 dB
   up to 20 MHz. The first regulator's worst rejection over those bands
   was 42.2, 36.0 and 39.0 dB on vddt (typical, slow, fast), 33.1 dB at
   slow and -40 °C and 37.4 dB at fast, 125 °C and 1.14 V, and 19.6 dB on
   vddl at fast, 125 °C and 1.14 V and 21.1 dB at slow. With only 0.12 to
   0.2 V of drop, the pass device's gds/gm is 0.07 to 0.24, so its gate
   must move 1 + gds/gm times the vdd ripple. With the loop cut, the gate
   followed 0.93 to 0.96 of the ripple at slow and -40 °C and 1.14 at
   fast, 125 °C and 1.14 V, against 1.10 and 1.24 needed there. The
   drains of the input pair sit at different voltages (sense is set by
   the mirror follower, gate by the pass device), so their drain
   conductances carried unequal ripple currents, and the single stage's
   gain of at most gm/(2 pi f Czero), about 19 at 2 MHz, could not make
   up the difference.

   A faster mirror follower, a 25 pF reference filter and a small
   capacitor from vdd to fb alone brought the lane rail to 23.5 dB but
   left the timing rail at 35.2 dB at slow and -40 °C. A cascoded input
   pair then put the gate on the sense node's ripple at every corner, but
   at fast, 125 °C and 1.14 V the sense-side cascode had 45 mV of drain
   and the rejection fell to 23 dB. The follower now runs at 50 uA with a
   1 um long device, which lifts sense by about 0.4 V and keeps both
   cascodes saturated at every corner.

   In the regulator as built the input pair is cascoded, the tail
   carries 450 uA (gm 4 mS), Rzero and Czero are 1 kOhm and 12.8 pF (zero
   at 12 MHz), Cfeed is 0.4 pF, XCref 25 pF, and a 50 fF capacitor from
   vdd to fb cancels the loop's residual, which is in quadrature up to
   2 MHz. The timing rail's worst rejection up to 2 MHz is now 48.1, 51.3
   and 48.8 dB (typical, slow, fast), 63.6 dB at slow and -40 °C, 51.3 dB
   at fast, 125 °C and 1.14 V, 53.2 dB at slow with best-case passives
   and 44.7 dB at fast with worst-case passives. The lane rail's worst
   up to 20 MHz is 25.4 dB (fast, worst-case passives). The smallest
   phase margin is 46.5° (fast, 10 mA). The quiescent power per
   regulator rose from 442 to 630 uW at typical and from 704 to 961 uW
   at fast, 125 °C and 1.14 V.

1.10 Regulator of 1.9 settling slowly in the loop (CR-13)
   In the whole transistor loop at typical the cascoded regulator of 1.9
   lets vddt wander by about 1 mV over the open loop's first 60 ns as the
   DTC, DMD and phase detector start switching. The DTC's code-0 delay
   (4.5 ps per mV) read 1273.0, 1269.9, 1271.4, 1271.4, 1270.3 and
   1269.1 ps over the reference edges up to 44 ns, so the placement's
   2 ps on the last three edges failed in the lock run (2.36 ps) and in
   both ten-cycle runs (2.23 and 2.88 ps). Run on to 100 ns the delay
   came to 1265.1, 1265.8 and 1266.2 ps on the last three edges. With the
   single-stage regulator of the first loop the same edges read 1252.4
   to 1251.1 ps, 0.5 ps apart on the last three, but that regulator
   misses the rejection (42.1, 35.8 and 39.0 dB on vddt up to 2 MHz at
   typical, slow and fast, ``make ldo`` with this revision's bandgap),
   and with it the DTC steps deck found no operating point at slow,
   where the cascoded one converges at every corner. The cascoded
   regulator stays, and the lock and ten-cycle runs now hold the open
   loop to 100.2 ns at every corner. A settling tail this slow also lets
   the modulus pattern's load steps reach the DTC as fractional tones,
   which the ripple and spur rows must show. The regulator bench does not
   measure settling yet.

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

2.11 Varactor in four slices (``bandwidth``, attempt 2)
   The single varactor's local gain fell to 28.7 MHz/V at typical and 5.2
   MHz/V at fast at vdd - 0.3 V, and the model read a bandwidth of 0.739,
   0.929 and 0.155 MHz (9.9). The varactor is now four slices whose gates
   sit at 0.40, 0.55, 0.75 and 1.00 of vdd, from an rhigh ladder on vdd
   with every tap filtered near 10 kHz. A slice at vdd still peaks near
   vtune 0.7 V, so the end slices are the large ones, and 0.25 um fingers
   move every slice about 0.1 V up the window. Over the bands in use the
   ``vco`` bench (schematic, vtune 0.3, 0.45, 0.6, 0.75 V and vdd - 0.3 V)
   gives 48.0 to 81.0 MHz/V at typical, 51.1 to 79.6 at slow and 44.4 to
   82.9 at fast (25.5 to 70.9, 38.0 to 64.0 and 6.7 to 72.1 with the single
   varactor at the same points). The middle of the window reaches about 1.5
   times the ends, so the +-20 % target around 55 MHz/V is missed between
   0.45 and 0.75 V. The frequency of every band in use at vtune 0.6 V moved
   by +0.7 to +3.4 MHz at typical, but by +11.4 to +15.2 MHz at slow and
   -10.8 to -11.8 MHz at fast, because the ladder follows vdd where the
   single varactor's diode bias followed the threshold. The model's
   open-loop fit gives a bandwidth of 1.220, 1.272 and 1.299 MHz (typical,
   slow, fast) with phase margins of 67.0, 63.0 and 67.0 degrees, so the
   row is met at every corner. At slow and fast these come from the whole
   ``model`` bench. At typical the whole bench stops in its LMS run, where
   the sampler trim has not settled after 5200 cycles (status 0x0401), so
   the typical figures come from a copy of the bench cut before its
   settling run. The loop band now gains about 80 MHz/V at mid-rail at
   typical, against about 64 before.

2.12 Supply pushing of the tail
   The ``vco`` bench's new pushing runs (the oscillator's own supply pin
   stepped, the gate-bias ladder included) read -5.3 to -20.0 MHz/V on the
   previous netlist at typical (60 mV steps). With the tail replaced by an
   ideal current in a separate deck the oscillator pushed 1.0 MHz/V (band
   9, vtune 0.9 V), so the ladder meets its share and the tail sets the
   rest. The 0.4 um tail sat near triode at 0.21 V and its current rose 34
   % per volt. The tail is now 1 um long with 0.28 V across, and the
   cascode 0.2 um. A 1024 um by 0.5 um cascode cut typical to at most 4.5
   MHz/V but pushed +13 to +21 MHz/V at slow from its drain capacitance on
   ctap, even with an ideal tail current. With 20 mV steps the bench now
   reads -8.14 to -0.16 MHz/V at typical, -8.12 to +4.13 at slow and -12.61
   to -4.82 at fast, against 1.2 MHz/V, worst in the highest band in use.
   The previous netlist read -4.8 to -26.6 at slow and -12.3 to -26.3 at
   fast with the same 20 mV steps. On the previous tail an ideal reference
   sink halved the pushing, because the sink's drain follows vdd, and a
   cascode on the sink found no headroom at slow.

2.13 No operating point with a 1.2 MOhm ladder
   With the gate-bias string at 1.2 MOhm the model's pump deck, which
   holds this block with its bias off, found no operating point at slow
   (gmin and source stepping failed). With ideal resistors in the string
   it converged. The string is now 120 kOhm and draws 10 uA.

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

3.8 Locking range below 6 % at slow (``ilfd_range``, attempt 2)
   The switching pair was biased at 0.8 of vdd from a resistor divider.
   At 1.14 V this left M3 0.34 V of drain voltage at slow and 0.26 V at
   slow and -40 °C while its gate swings about three times node a's 2f0,
   so M3 left saturation at its gate peaks, and the divider passed 0.8 of
   any vdd ripple to M4 and M5. The pair's gates now sit on a replica of
   M3 and M4 fed by a PMOS copy of ib (3.9). It holds M3's drain at 0.30
   to 0.38 V over the corners and crossings. In a DC sweep of the cell
   alone it moves 0.08 to 0.19 of a change of vdd near 1.14 V, except at
   slow and -40 °C (0.63), where the stack reaches the limit of the copy. M3 is 90 um wide (2.2 mA) as
   in attempt 1, and C1 stays at 0.29 pF, so the L3 resonance moves from
   2.66 to 2.40 GHz.

   On code 6 at slow, M3 twice as wide at its old current, with C1 retuned
   to hold 2.66 GHz, read 3.7 %, because the larger gate capacitance
   divides the gate swing. With an earlier sizing of the replica the 90 um
   M3 read 6.1 % with C1 at 0.20 pF (2.57 GHz), 7.0 % at 0.23 pF
   (2.48 GHz) and 7.8 % at 0.29 pF. The band
   map was then refitted over the three corners (``make ilfd-map``: slope
   0.364, offset 0.31, worst margin of the fit 2.75 %).

   The ``ilfd`` bench gave the figures below, before and after the change
   (percent, power in mW). The crossings are at 1.14 V.

   ================  ============  ============  ============  ============  ============
   Figure            Typical       Slow          Fast          Slow, -40 C   Fast, 125 C
   ================  ============  ============  ============  ============  ============
   range_min         7.44, 10.01   5.05, 7.56    9.71, 11.26   5.04, 8.25    5.25, 7.76
   track_margin      2.35, 2.93    0.71, 2.75    1.78, 2.98    0.16, 2.68    0.22, 0.95
   range_cs0         7.73, 10.15   5.59, 7.63    10.38, 11.61  -, 8.25       -, 8.12
   range_cs20        7.71, 10.17   5.48, 7.59    10.36, 11.60  -, 8.26       -, 8.06
   range_nofb_cs0    1.47, 1.37    1.37, 1.49    1.40, 1.41    -, 1.27       -, 1.47
   range_nofb_cs20   1.60, 1.38    1.54, 1.32    1.39, 1.40    -, 1.36       -, 1.47
   power             -, 5.32       -, 5.08       -, 5.68       -, 4.16       -, 6.28
   ================  ============  ============  ============  ============  ============

   For every code in use the slips of the two chirp rates lay within 0.35 %
   of each other, so no second lock state was seen, and the ``ilfd_range``
   row is met at every corner and crossing.

3.9 Replica stack above the bias output's range
   With the replica stack hung on the ib pin itself, the pin rose to
   0.99 V at slow and 1.09 V at slow and -40 °C, above the range of the
   bias block's output, and the current into the cell fell from 22.9 to
   18.5 uA at slow. The stack is now fed by a PMOS copy inside the cell,
   and ib sees only the diode XMref, as before.

3.10 Floating node b without L3
   With L3 removed, node b hangs on C1 alone. At slow and -40 °C the
   operating point then needed gmin stepping, each run without L3 took
   about 115 CPU s against 4 s, and the run passed the 30 minutes that
   signoff allows the bench. The bench now holds node b with 1 GOhm in those runs.

3.11 Phase beat with the top level's coils (``ilfd_range``, ``ilfd_tracking``)
   The ``ilfd`` bench now loads the divider with the coils of the
   assembly's table, whose ends carry 100 fF on the tank halves and 60 fF
   on L3, against 70 and 30 fF in the bench before. At fast, codes 6 to 9
   were then not locked at the start of their chirps, and the bench read a
   range of 0 % and a tracking margin of -100 %. The divider held its mean
   phase, but the phase swung by 0.09 output cycles peak to peak with a
   period of about 5 ns, where the lock test allows 0.05 cycles over 5 ns.

   The 60 fF at node b pulled the resonance of L3 with C1 and the M3 gate
   from 2.41 to 2.21 GHz at fast (small signal, at the bias point), while
   2f0 at the free-running centres of codes 6 to 9 lies at 2.34 to
   2.42 GHz. Under injection the feedback path then also ran in a second
   mode. With the injection held at 3.624 GHz on code 6, the M3 gate
   carried 0.115 V at 2.20 GHz against 0.052 V at 2f0, and the outputs
   carried 0.21 V at 1.42 GHz, the injection frequency less the gate tone.
   The lock phase swung at the difference between the gate tone and 2f0.
   The free-running divider showed no tone at the resonance. With 30 fF at
   node b and 60 fF at node a the phase moved by 0.008 cycles over 5 ns,
   and with 20 fF more at node a it still swung by 0.097 cycles.

   L3 is now 23 nH with the same 60 fF at each end, which puts the
   resonance at 2.36, 2.375 and 2.39 GHz (slow, typical, fast), and C1
   stays at 0.29 pF. Over the last 5 ns before each chirp at fast the phase
   now moves by at most 0.016 cycles. The free-running centre of every code
   follows the resonance and moved up by 0.6 % at slow, 1.3 % at typical
   and 1.6 % at fast, and the lock edges at slow and typical by 1.1 to
   2.1 %. This widens the tracking margin at slow, where the upper edges
   bind, while the lower edges bind at typical and fast. The band map was
   not refitted. The ranges stay below those of the last sign-off run with the
   lighter coils (7.43 % at slow), because the transimpedance from node a
   to the M3 gate at its peak is 249 Ohm at fast with 23 nH and 60 fF,
   against 307 Ohm with 27 nH and 30 fF. Hand chirps on code 3 at slow
   (3e15 Hz/s, uncorrected) gave 8.21 % against 8.92 %, and with the tank's
   ends at 70 fF the same chirps gave 8.28 %.

   These were tried first (``range_min`` and ``track_margin`` in percent):

   - C1 at 0.18 pF with 27 nH (2.41 GHz at fast) gave 9.11 and 2.30 at
     fast, against 10.38 and 2.82 with 23 nH, because the smaller C1 takes
     the transimpedance to the gate down to 183 Ohm. It was left out.
   - L3 at 22 nH (2.445 GHz at fast) gave 9.22 and 2.69 at typical, 6.59
     and 1.65 at slow, 10.45 and 2.46 at fast, and 6.85 and 0.77 at fast,
     125 °C and 1.14 V. Its worst range and worst margin both lie below
     those of 23 nH.
   - L3 at 21 nH with C1 at 0.41 pF, and at 20 nH with C1 at 0.46 pF,
     raised the transimpedance to 299 and 308 Ohm and gave 10.91 and 3.12,
     and 11.12 and 3.02, at fast. On code 6 (and code 7 at 20 nH) the
     half-rate chirp started halfway to the edge stayed locked 67 to
     92 MHz past the full-rate slip (down to 3.38 GHz on code 6), so the
     divider held a second lock state. Both were left out.
   - L3 at 18 nH with C1 at 0.67 pF left codes 10 and 11 unlocked at the
     start of their chirps at fast, and the divider drew 8.42 mW.

   The ``ilfd`` bench gave the figures below with 27 nH and with 23 nH
   (percent, power in mW). The crossings are at 1.14 V and were run with
   23 nH only.

   ================  ============  ============  ============  ============  ============
   Figure            Typical       Slow          Fast          Slow, -40 C   Fast, 125 C
   ================  ============  ============  ============  ============  ============
   range_min         9.20, 9.17    6.81, 6.69    0, 10.38      -, 7.32       -, 6.81
   track_margin      1.93, 3.04    0.15, 1.32    -100, 2.82    -, 1.49       -, 1.09
   range_cs0         9.30, 9.22    6.83, 6.75    0, 10.64      -, 7.41       -, 7.15
   range_cs20        9.32, 9.20    6.85, 6.75    9.56, 10.64   -, 7.41       -, 7.16
   range_nofb_cs0    1.40, 1.40    1.34, 1.34    1.43, 1.43    -, 1.36       -, 1.50
   range_nofb_cs20   1.39, 1.39    1.33, 1.33    1.42, 1.42    -, 1.30       -, 1.50
   power             5.31, 5.30    5.04, 5.06    6.21, 5.68    -, 4.09       -, 6.24
   ================  ============  ============  ============  ============  ============

   Both rows are met at every corner and crossing, including fast, 125 °C
   and 1.14 V, which missed them with the lighter coils (5.74 and
   -0.55 %). For every code in use the slips of the two chirp rates lay
   within 0.55 % of each other, so no second lock state was seen.

   The decks of the ``vco`` bench, the model's measurements and the noise
   budget hold the same L3. The ``vco`` bench's band edges moved by at most
   0.5 MHz (fmin 3.2724, 3.1377 and 3.4096 GHz, fmax 3.8384, 3.7020 and
   3.9785 GHz at typical, slow and fast).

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

6.12 Code table bowed by the steps deck's regulator
   The model's code table, taken in the DTC steps deck of the whole-loop
   runs, departed from its coarse line by 26.1, 68.8 and -12.1 ps
   (typical, slow, fast), while the ``dtc`` bench read 1.24, -1.21 and
   -0.82 ps. The steps deck ran the DTC on the timing regulator for 88 ns
   from an operating point at which the DTC is idle. Once the DTC
   switched, vddt fell from 1.005 V to 0.995 V by 56 ns and rose to
   1.007 V by 136 ns, and it still rang at 200 ns (hand run at typical
   with vddt written at each edge). At about 2.5 ps per mV at code 0, the
   codes taken in the sag read up to 26 ps late against codes 0 and 15,
   which were taken before it. The same deck on a stiff 1.0 V rail (2 Ohm
   behind 8 pF, as in the ``dtc`` bench) read every coarse code within
   0.8 ps of its line, so the circuit is not the cause. The steps deck
   now runs on that stiff rail, which rises from zero before three edges
   at code 0. It takes every coarse code, seven fine codes at coarse
   code 7 and code 0 once more at the end, whose two readings must agree
   within 1 ps, and then codes 0 and 15 with the rail 10 mV higher to give
   the coarse step's rail slope. The table now departs from its line by
   -0.86, -1.05 and -0.81 ps and its segment boundaries by -0.09, -0.08
   and -0.04 ps (typical, slow, fast, hand runs on this revision's
   netlist, 261 to 279 CPU s each), and the two readings of code 0 agree
   within 0.02 ps. The model bench, which takes its table from this deck,
   reads ``dtc_coarse_inl_ps`` -0.860 and ``dtc_carry_error_ps`` -0.089 at
   typical, and its worst word's deterministic jitter falls from 5.45 to
   0.54 ps and its worst spur from -36.93 to -57.51 dBc (1007 CPU s, slow
   and fast not run). The regulator's slow ringing under the DTC's load
   is left to the regulator (1.10).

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

7.14 Up and down currents apart over the window (CR-2, attempt 2)
   The pump bench now takes the currents at vtune 0.3 V, 0.6 V and 0.3 V
   below the supply. With the pump of 7.12 they differed by 1.93, -0.20
   and -3.88 % at typical, 5.12, 0.02 and -5.03 % at slow and 1.08, -0.15
   and -3.67 % at fast (pump alone, vtune held, the bench's own deck).
   At the top the up source and its cascode were in triode, at the bottom
   the sink was, and the NMOS pair of the replica amplifier lost its tail
   below about 0.5 V. The sources and sinks are now wide (10 uA a finger),
   their cascodes take their gates from diodes at six times their current
   density, and the reference and the sink's input diode are cascoded like
   them. The replica amplifier has an NMOS and a PMOS pair, each with a
   mirror that returns its other half, so that its output is zero at zero
   input. The NMOS pair trims the up current and the PMOS pair the down
   current, both below the cascodes. The up source sits 5 % above the sink.
   The ``pump`` bench now gives -0.91, -1.49 and 0.81 % at typical, slow
   and fast, each the worst of the three levels. Before, the bench gave
   -3.88, -11.64 and -2.24 % as the worst of 0.3 and 0.9 V. The mismatch
   sweep (``make pump-mismatch``, net current after four pulses at seven
   levels) stays within 1.05 % below mid-rail and gives -1.36, -2.01 and
   -0.97 % at the top. The reference spur is -84.6, -82.1 and -83.6 dBc
   (-78.5, -74.8 and -80.4 before).

7.15 Less current from wide PMOS fingers
   At one bias and a length of 0.3 um, a PMOS finger 38.4 um wide gave
   2.35 uA, one 9.6 um wide 23.6 uA and a single 384 um finger 0.54 uA.
   The kit's model loses current above about 12 um a finger, while NMOS
   fingers scale up to 20 um. PMOS fingers are held at 10 um.

7.16 Bias with no current
   Feeding the PMOS cascode bias from a copy of nbias gave an operating
   point with every current near zero, since nbias itself needs the PMOS
   cascodes on. The bias diode is fed from a 32 kOhm rppd to ground.

7.17 Reference amplifier held in its second state
   With resistor loads, the reference amplifier's sense-side transistor
   fell into triode at fast, 125 degrees C and 1.14 V, and sense sat at
   1.01 V (Icp 370 uA). The pump of 7.12 shows the same at that crossing
   (sense at 0.708 V, up and down 31 % apart at vtune 0.3 V), which may be
   why its balance was not found there (7.13). A PMOS mirror load has no
   such state, and sense now sits within 12 mV of vbg there.

7.18 No operating point at slow
   With the NMOS pair's output on the steering node, the pump bench's
   search run found no operating point at slow (gmin and source stepping
   failed at the bandgap). A 0.8 MOhm rppd from the replica node to the
   amplifier's vtune input mended it. The operating point stays fragile.
   At fast, 125 degrees C and 1.14 V the search run's operating point
   fails at the bandgap's npn13G2, and with vbg from a source it is found
   only by source stepping, where the pump of 7.12 needed gmin stepping
   alone. Without the resistor that crossing's search run starts, but the
   spur runs at slow and at the crossing do not. The resistor stays, and
   the operating point of the whole loop with this pump has not been run.

7.19 Charge memory and a moved balance
   The first form of 7.14 put the amplifier's outputs on psteer and
   nsteer and used 0.3 um cascodes. The charge of a pulse then changed by
   0.27 fC for each mV between vtune and the replica node (0.09 fC before),
   a cycle's charge reached into the next two cycles, and the bench's
   ``icp_ua`` fell from 178.47 to 157.66 uA at typical, with the balance at
   -7.59 ps against 2.25 ps. The outputs moved below the cascodes, the
   cascodes were shortened to 0.2 um at the same W/L, and the dn level
   shifter's PMOS was widened from 2 to 2.6 um to bring the balance back.
   At fast an isolated 20 ps lead of up then gave 184 uA and of dn 203 uA
   (214 and 212 uA before), so the loss sat in the switching edges and
   not in a steady current. Shorter cascodes (0.13 um) raised the slope
   at fast to 183 uA but left 2.8 % at the top of the window at slow, and
   were not kept. The amplifier's pairs, narrowed four times, put less
   charge below the cascodes and raised it to 181 uA. ``icp_ua``, the
   slope of charge against offset near the balance, is now 176.9, 171.2
   and 181.0 uA at typical, slow and fast (178.5, 155.1 and 212.6 uA
   before), so Icp x R1 spans 4.19 to 4.99 V over the corners against
   4.52 to 4.92 V. The loss at fast is still open. The balance is 1.57,
   2.42 and 1.26 ps (2.25, -0.29 and 5.53 ps before), and the sampler's
   nearest trim code 7, 8 and 7 (8, 8 and 9).

7.20 No operating point at slow and -40 degrees C (CR-6)
   At the slow corner and -40 degrees C the pump bench's search run found
   no operating point, and ngspice named the bandgap's XQa. The cause lay
   in the phase detector. At that crossing an off kit transistor conducts
   less than 1e-15 S, below the solver's pivot tolerance of 1e-13 S, and
   eight nodes of the preset state were held by off devices alone: the
   bottom plates of the disabled trim loads, the middle nodes of both set
   stacks (upq_n, dnq_n) and of the clear gate's PMOS stack (clear_p), the
   latch tail and held_bn in the SR stage. Probed at 1 Hz with 10 GOhm
   shunts on every node, clear_p, upq_n and dnq_n read the shunt itself,
   the tail and held_bn 0.3 to 0.4 GOhm, and every other node of the
   detector less than 20 kOhm. The disabled plates sit behind their off
   switches alone. While pre is asserted, a minimum device now ties each of
   these nodes to a rail, and the held_bn stack has reset_b at its foot.

   With that alone the deck reached its operating point with vbg from a
   0.6 V source, but not with the bandgap. The flip-flop outputs upq and
   dnq are dynamic, since nothing drives them while the clock is low and
   reset is off, and the solver's gmin stepping passes through such states
   on its way to the preset state. A weak inverter (0.15/0.3 um) from up_x
   and from dn_x now keeps each of them. Neither change was enough alone.
   With both, hand decks of the search run reach their operating point by
   gmin stepping with the bandgap, with it disabled and with its earlier
   netlist, and the pump bench runs to its figures at slow and -40 degrees
   C. The VCO's bias input, which an earlier bisection pointed at, needed
   no change.

   The table gives the pump bench's figures at typical before and after,
   and at slow and -40 degrees C after. Before, that crossing stopped in
   the search run.

   ====================  ===========  ===========  ===============
   Figure                Typical,     Typical,     Slow, -40 C,
                         before       after        after
   ====================  ===========  ===========  ===============
   static_offset_ps      2.34         2.13         -15.01
   early_hysteresis_ps   0.125        0.125        0.5
   trim_span_ps          46.50        45.69        65.44
   trim_step_ps          3.06         2.87         4.63
   early_code0_ps        -23.56       -22.62       -26.69
   early_code15_ps       22.94        23.06        38.75
   ref_spur_dbc          -78.48       -78.83       -76.05
   pulse_ps              546.3        579.1        760.8
   vbg_v                 0.6002       0.6002       0.6025
   cpu_s                 220.5        241.9        335.2
   ====================  ===========  ===========  ===============

   The reset pulse is 33 ps longer at typical, because the keeper's NMOS
   holds upq low against XMupd until up_x falls. The trim span fell by
   0.8 ps through the clamps' junctions on the disabled plates. Note that
   the solver's path stays sensitive to the flip-flop's internals: a keeper
   1 um long also reached the operating point (583.4 ps of pulse at
   typical), and one 0.5 um long did not.

   At slow and at fast the pump bench also runs to its figures (ref_spur_dbc
   -74.79 and -81.45, early_hysteresis_ps 0.125 and 0, trim_span_ps 62.75
   and 31.50). The DTC bench, which holds the detector as refd's load, had
   also stopped without an operating point at slow and -40 degrees C. It
   now reaches one and stops on the DTC's own fault (6.6), with no output
   edge after the reference edge at 9.03 ns.

7.21 No operating point at slow and -40 degrees C with the new pump (CR-6)
   With the bandgap start-up of 1.8, the detector of 7.20 and the pump of
   7.14 to 7.19 together, the pump bench's search run again found no
   operating point at slow and -40 degrees C. Dynamic gmin, true gmin and
   source stepping all failed, every node ended as NaN, and ngspice named
   the bandgap's XQa. Hand decks of that run, solved for the operating
   point alone, reach it with the earlier pump or with the earlier bandgap
   in place of the new one, and fail with both new.

   The same deck was solved twice with 10 GOhm from every internal node of
   the bandgap, detector, pump, filter and VCO, once to ground and once to
   the supply. Both reached the operating point. Only knor in the bandgap
   (0.39 V apart) and the VCO's nodes (pb and pc 0.13 V, the band nodes
   0.08 V, ctap and the tank 0.05 V) moved by more than 1 mV. No pump node
   moved by more than 20 uV, so the pump has no node without a DC path in
   the preset state. The VCO carries no bias current in this bench, because
   its bias reference is fed with zero current, so its nodes hang on
   leakage.

   knor lay between XMkp1, gated by sense at the rail, and XMkp2, gated by
   enb at ground but with knor and kick both low, so both were off. The two
   gates were exchanged, which puts the enb device at the rail and holds
   knor at vdd while enabled. The bandgap bench still passes at every
   corner and both ramps (worst vbg deviation +0.42 %, slow and -40 degrees
   C with the 1 ms ramp, 7.9 CPU s in all).

   That alone did not give an operating point. The outcome proved marginal
   rather than tied to one node. The deck was solved at temperatures from
   -46 to -34 degrees C, and the following table lists which runs reached
   an operating point (y) and which did not (n). Holding knor left the
   count of failed runs at five of thirteen, and with the pump from before
   7.14 four of thirteen failed, so its run at -40 degrees C in 7.20 was
   also a matter of the solver's path.

   ===========================  ===================================
   Deck                         -46 ... -34 degrees C in 1 K steps
   ===========================  ===================================
   Main as merged               n y y n y y n n n y y y y
   Pump before 7.14             y y n n y y y y y y n y n
   knor held                    y n n n y y n y n y y y y
   knor held, detector shunts   y y y y y y y y y y y y y
   knor held, VCO biased        n n y n y y y y y y y y y
   ===========================  ===================================

   With detector shunts every detector node has 10 GOhm to ground. In the last
   row the bench's VCO bias reference carried 100 uA, which was a
   diagnostic deck only. A single 10 GOhm resistor from the detector's
   armed node, or from its reset node, to ground also gave an operating
   point at -45, -44, -43, -40 and -38 degrees C. Both nodes are driven by
   static gates, so 0.1 nS there changes the solver's path and not the
   circuit. The NaN is most likely produced by a device evaluation on the
   solver's path, and no pump or detector node without a DC path was
   found. Shunts are a simulator aid and not a design fix, so none was
   applied, and the cause beyond knor was not found.

   The search run at slow and -40 degrees C still stops without an
   operating point (4.6 CPU s) and gives no figures. The pump bench's
   figures after the change are given in the following table. At typical
   they equal those of the merged main.

   ======================  ===========  ===========  ===========
   Figure                  Typical      Slow         Fast
   ======================  ===========  ===========  ===========
   ref_spur_dbc            -85.41       -82.83       -84.01
   current_mismatch_pct    -0.91        -1.49        0.81
   icp_ua                  177.44       171.81       183.02
   static_offset_ps        1.70         2.86         1.19
   early_distance_ps       -1.009       -1.36        1.002
   pulse_ps                582.9        724.1        464.5
   cpu_s                   245.7        242.0        234.1
   ======================  ===========  ===========  ===========

7.22 No operating point for the detector's own runs at slow and -40 degrees C (CR-6)
   With the first five-bit netlist, the pump bench at slow and -40 degrees C
   passed its search and spur runs and then stopped in its first sampler
   run, which holds the detector alone. Dynamic gmin, true gmin and source
   stepping failed, every node ended as NaN, and ngspice named node pre.
   That run's deck, solved at each whole degree from -46 to -34 degrees C,
   failed at 5 of 13 temperatures, and with the four-bit detector at 1 of
   13. A 10 GOhm resistor to ground on any one of reset, armed, clear,
   clear_n or delay gave an operating point at all 13, and so did resistors
   on every node of the input buffers and flip-flops together. Each of these
   nodes is driven by a transistor that is on in the preset state, and no
   node of the detector lacks a DC path there, so the cause lies on the
   solver's path through the reset loop and not in the circuit, as in 7.21.
   No resistor was kept.

   The detector's own runs now raise vddt from zero between 0.2 and 1.2 ns,
   and pre and the trim lines, each from its 50 Ohm source, rise with it.
   The operating point is then solved with the detector unpowered. The
   following table lists, for each deck, the temperatures from -46 to -34
   degrees C at which the operating point was reached (y) or not (n).

   ================================  ===================================
   Deck                              -46 ... -34 degrees C in 1 K steps
   ================================  ===================================
   Detector alone, four-bit          y y n y y y y y y y y y y
   Detector alone, five-bit          y n n n n y n y y y y y y
   Detector alone, rail from zero    y y y y y y y y y y y y y
   Search run, rail at 1.0 V         n y y n y n y y n y n y y
   Search run, detector rail ramped  y y y y y y y y y y y y y
   Detector of 7.23, rail from zero  y y y y y y y y y y y y y
   Search run of 7.23, rail 1.0 V    n y n y y y y y y y y y y
   ================================  ===================================

   The pump runs (search and spur) still start with vddt at 1.0 V. With the
   rail ramped there, the unpowered detector holds dnb low, the pump sinks
   current at the operating point and vtune sits at 0.05 V when the preset
   ends, and at slow the search run's charge then did not cross zero within
   +-60 ps. Raising vdd with vddt left the bandgap unstarted for the whole
   58 ns of the search run. The pump runs' operating point at slow and -40
   degrees C therefore still depends on the solver's path (2 of 13 fail with
   the detector of 7.23), although the bench's run at -40 degrees C reaches
   it. The pump bench now runs to its figures at slow and -40 degrees C
   (7.23 gives them).

7.23 Sampler trim short of +-40 ps at the fast corners (CR-7, attempt 1)
   The four-bit MIM trim spanned -22.62 to 23.06 ps at typical (7.20), and
   at fast, 125 degrees C and 1.14 V the pump bench left it at its limit
   code 15, with the pump's balance at 14.31 ps. A fifth MIM load of 16
   least bits first extended the same bank, with the data path's fixed load
   raised to match code 16. The pump bench gave the following figures for
   that form, where low and high are the reach below and above the balance.

   ===================  =======  =======  ===============  ===============
   Figure               Typical  Fast     Fast, 125 C,     Slow, -40 C
                                          1.14 V
   ===================  =======  =======  ===============  ===============
   early_code0_ps       -39.81   -25.56   -31.56           -51.81
   early_code31_ps      43.19    31.06    22.56            70.50
   static_offset_ps     1.55     1.39     14.31            3.25
   trim_low_ps          41.36    26.95    45.87            55.07
   trim_high_ps         41.64    29.67    8.25             67.25
   trim_span_ps         83.00    56.62    54.12            122.31
   trim_step_ps         2.81     2.00     1.88             4.00
   ===================  =======  =======  ===============  ===============

   Two causes left the fast corners short. First, the span at slow and -40
   degrees C was 2.3 times the span at fast, 125 degrees C. A hand deck of
   the detector alone, timing the clock node against the data node at codes
   0 and 31, gave 2.2 times. With a 5 kOhm rppd between the driver and the
   loads, the ramp on the trim node varied 1.5 times between those corners
   and the whole path 2.0 times. The inverter behind the trim node adds the
   rest, because its delay grows with the ramp's slope more at the slow
   corner. A falling ramp with PMOS switches to vddt gave 2.1 times. Neither
   was kept. Second, the decision point moves against the balance over
   corners. In that form the bench's decision points lie 19 ps above the
   hand deck's clock-to-data skews at typical, 16 ps at fast, 7 ps at fast,
   125 degrees C and 37 ps at slow, -40 degrees C, and the balance at the
   crossing lies 13 ps above the one at fast. The two fast corners, which
   have the shortest span, therefore need their reach about 21 ps apart.

   The trim loads are now NMOS gates on the trim node, each with its channel
   tied by an inverter from its trim line to vss (enabled) or vddt
   (disabled). A disabled load never inverts. An enabled one counts only
   above its threshold, so its share of the ramp shrinks where the threshold
   rises, and the span ratio of the hand deck fell to 1.6 (1.7 in the
   bench). The unit is 1.6 um by 0.5 um. Bits 2 to 4 have 3.9, 7.3 and 14.3
   units, because on 1 um units the binary widths gave a step of 4.7 ps at
   the carry into bit 4 against 2.9 ps at code 0 (typical). The inverters'
   PMOS devices scale with the loads, since a weak one let the gate lift a
   disabled channel. The data path carries the same five loads fixed at code
   9, which places the reach between the two fast corners. The preset clamps
   of the MIM plates went with the MIM loads.

   The following table gives the pump bench's figures with these loads.

   ===================  =======  =======  =======  ===============  ===========
   Figure               Typical  Slow     Fast     Fast, 125 C,     Slow,
                                                   1.14 V           -40 C
   ===================  =======  =======  =======  ===============  ===========
   early_code0_ps       -54.88   -68.69   -44.25   -50.75           -61.62
   early_code15_ps      15.06    15.31    11.69    1.94             30.00
   early_code16_ps      17.44    18.06    13.81    4.19             32.63
   early_code31_ps      81.19    94.81    65.75    55.19            114.56
   static_offset_ps     1.55     2.68     1.39     14.31            3.29
   trim_low_ps          56.43    71.36    45.64    65.06            64.92
   trim_high_ps         79.64    92.14    64.36    40.87            111.27
   trim_span_ps         136.06   163.50   110.00   105.94           176.19
   trim_step_ps         4.56     5.75     3.50     3.88             5.88
   trim_code            12       13       12       19               11
   early_hysteresis_ps  0.125    0.25     0.125    0.125            0.625
   ref_spur_dbc         -86.45   -82.14   -82.72   -79.50           -95.34
   cpu_s                440.7    442.1    468.6    473.1            457.3
   ===================  =======  =======  =======  ===============  ===========

   The reach is at least 40 ps on both sides at every corner, least above
   the balance at fast, 125 degrees C and 1.14 V. The step is still missed.
   It lies at or below 3.5 ps only at fast and reaches 5.88 ps at slow and
   -40 degrees C. With 32 codes, a span of about 106 ps at the fast corners
   sets a least bit near 3.4 ps there, and the slow corners then have 1.6 to
   1.7 times that. A smaller step needs a trim whose span follows the corner
   less, or a pump balance and latch delay that move less over corners. The
   steps are also uneven, 2.1 to 5.9 ps at typical in the hand deck, because
   the widths were set on 1 um units. Halving the hand deck's time step from
   5 to 2.5 ps moved codes 0 and 31 by less than 0.1 ps (typical). The
   detector draws about 20 uA more at 125 MHz (0.61 against 0.44 pC a
   reference cycle at typical, hand deck with both inputs aligned).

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
   behavioural loop bench already did. A later clean-clone run under such
   a folder showed that a run without its image can also sleep for ever:
   of 400 short logic-bench runs with a missing image, 47 stopped with
   both of ngspice's threads waiting on each other, and none of 400 with
   the image did. Every deck now links the image into its own folder and
   names it there without a path, so a copy under any folder runs its
   logic, and a log that says the image did not open is an error.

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

8.32 Logic misses its period beyond the DTC code path (CR-8)
   ``make logic-timing`` mapped ``synth_ctrl`` at the slow library (7,490
   cells, 692 flip-flops, 100,584 um2) and timed it with ideal clocks, no
   wires and the 5 % derate. Setup slack was -6.668 ns at slow, -1.450 ns
   at typical and +0.893 ns at fast, and hold slack +0.101 ns at fast, with
   121 endpoints missing at slow. The DTC code path misses by up to
   6.534 ns (``fine_high``, ``saturated``, ``cf`` and ``cc``), as CR-8
   found, but the band logic misses by as much. The synchronised feedback
   count is decoded from Gray, subtracted and compared in the band search,
   and chosen into the landing count and band in the same period
   (``landing_count`` -6.668 ns, ``band_search.band`` -6.556 ns). The band
   step's division misses by 3.602 ns over 37 endpoints and the lock
   detector by 1.611 ns. Forming the DTC code one cycle ahead therefore
   cannot close the period alone, and the band search, band step and lock
   detector need registers in their count paths too. The worst slack moved
   from -6.006 to -6.668 ns when only the flip-flops' names changed,
   because ABC's result depends on the order of the netlist, so an
   unrelated change to the RTL can move the figure by that much. Not
   mended.

8.33 Band search and band step beyond the period (CR-8)
   The band logic missed the 8 ns period at the slow library by up to
   6.668 ns (8.32). The Gray decode of the feedback count was mapped as a
   chain of fifteen XOR gates (about 5.5 ns), after which the band search
   subtracted, compared and chose the landing in the same period. The band
   step formed a 37-bit sum and a 38-bit compare and subtract in one period
   each, and the mapped adders ripple at about 0.17 ns a bit. The decode is
   now a prefix XOR of four levels into a register of its own. The band
   search closes each count into a register and judges it over four
   cycles, one stage a cycle, and its window opens one cycle later to take
   up the decode register, so it still covers the same feedback edges. The
   band step shifts its products from the right through 20-bit adders and
   splits every wider sum at bit 19, with the carry held for the next
   cycle, so a quotient bit takes three cycles. A search now takes 9,731
   cycles (35 more) and a band step 39 cycles (17 more). The logic grew
   from 692 to 843 flip-flops and from 100,584 to 109,914 um2.

   ``make logic-timing`` gave these worst setup slacks at the slow library:

   ======================================  =========  ========
   Registers                               Before     After
   ======================================  =========  ========
   band search (landing count and band)    -6.668 ns  3.743 ns
   band step (difference)                  -3.602 ns  1.519 ns
   feedback count after its decode         --         4.220 ns
   lock detector (same count)              -1.611 ns  4.181 ns
   ILFD band through the band map          2.642 ns   2.136 ns
   ======================================  =========  ========

   The ILFD band's logic did not change, so its 0.51 ns is the netlist
   order of 8.32. Hold at fast is at least 0.118 ns on all of these
   registers and their synchroniser.

   Endpoints missing at slow went from 121 to 12, all of them on the DTC
   code path (``fine_high``, ``saturated``, ``cf``, ``cc``, worst
   -6.084 ns), which is not mended here. The band timing testbench gives
   the bands, counts, band steps and band trails of the earlier logic for
   six plants, and the band of rule 8 for sixteen word changes. The logic
   bench's ``word_steps_slow`` and its three cold starts at typical were
   run alone on the old and new logic. They pass on both with the same
   bands and vtune, and the cold starts land and lock 0.3 us later (80.0
   and 211.1 us). The rest of the logic bench was not run.
8.34 Lock kept over a word change (CR-9)
   With a manual band, or before any landing, a word change took the
   sequencer from lock to acquisition, where the lock detector stays
   enabled, so its state survived and lock was declared again on the next
   edge. With the feedback then stopped, the first slipped window preset
   the filter. A word change now clears the lock detector. In the RTL
   testbench (CONTROL 0x0005, lock, word 0xC00000, feedback stopped) the
   lock bit read 1 and the filter was preset within 257 cycles before the
   change. After it, lock stays clear and no preset comes over 100 windows,
   and a manual band that reaches the new word locks 16,387 cycles after
   the write (64 windows). The fix is logic only and holds at every corner.

8.35 Relock flag 131 us after a word step (``relock``)
   The model bench now runs a cold start and a 1 % word step in the
   event-driven loop with the whole logic, up from alpha 0.600 and down
   from 0.824. The flag is read from the word write to lock declared at the
   new word. Since a word change clears the lock detector (8.34), the
   flag takes the 64 clean windows of the qualification, 131.28 us at
   typical, slow and fast (``relock_flag_us``). The row reads the phase
   relock of DR-11 (``relock_us``), the time after which the phase error
   stays within 20 ps: 5.11 us at typical, 8.34 us at slow and 8.37 us at
   fast against 8 us (the worse of the two steps, both from the step up;
   typical from the model bench, slow and fast from the same runs on each
   corner's fitted figures in ``make logic-relock``). The tail is the
   filter's zero near 57 kHz slewing C1. Not mended. With the correction
   table of 8.38 in the logic, the step up from alpha 0.600 no longer
   settles: the calibration resumes 147 us after the write, once lock is
   declared again and the trim has settled, and the phase leaves 20 ps as
   it does, so the row read 147.73 us at typical and 154.72 us at fast
   and was not reached at slow, while the step down from 0.824 settled in
   6.93, 9.22 and 1.56 us. The cause was not found. Cold start to lock took 210.77 us at
   every corner.

8.36 Sampler offset beyond the trim's reach (``logic_bench``, attempt 2)
   The trim became 5 bits with the middle code 16 where code 8 was, and
   the logic bench's sampler became 32 taps of 3.03 ps (the typical step
   of the 4-bit circuit, until the figures are refitted on the new
   phase detector), so the trim spans -48.5 to +45.5 ps. The first run
   failed 1 of 14 cases. With -30 ps the gain ended 3.10 % high, because
   the trim steps one code a window of 1024 cycles and still read 25 on
   its way to 26 when the 12000-cycle run ended, and the LMS holds its
   coefficients while the trim is unsettled. The two 30 ps cases now run
   20000 cycles. Their gains then settled at +0.19 % (trim 6) and
   +0.09 % (trim 26), and all 15 cases passed, the dither case of 8.37
   among them. The bench has no corners.

8.37 Calibration failure while the trim dithers at its limit (CR-10)
   A trim whose balance lay between its last two codes stepped onto the
   limit code for one window at a time, and the count of cycles at a limit
   reached 1024 as it stepped off, so the sticky failure bit set while the
   trim read settled. The trim's failure test is now a request to step
   beyond its range at the end of two consecutive windows, and the trim no
   longer has an at-limit count. In the RTL testbench, with ``early`` high
   in 4 of 10 cycles at trims up to 30 and 6 of 10 at 31, the old test
   raised the failure for 12 cycles (status 0x0413) and the new test
   raised none (status 0x0411, settled), and likewise between codes 0 and
   1. A balance beyond code 31 (or below code 0) fails after the second
   window at the limit and not after the first. In the logic bench, with
   the balance halfway between codes 30 and 31, the old test failed the
   calibration at 42.4 us, and the new test did not fail while the trim
   dithered between the two codes, one window at 31 each time.

8.38 Table pinned at a code met a few times in a thousand
   The correction table first pinned the mux B entry and the segment of
   the longest code in use, taken as the largest index met since
   calibration started. In the testbench a gain that rose from 3057 to 3076
   on the first updates met code 12 once, so the pin moved to B entry 3,
   which codes 12.0 to 12.02 reach in 0.2 % of cycles. The free entries and
   the gain then drifted together (gain 3077 against 2830 after 120,000
   edges, B entry 2 at -505 sixteenths). Entries 6 and 10 (codes 8 to 11,
   fine codes 32 to 47) are now pinned, which every gain and ratio inside
   the architecture's DTC range reaches in at least one cycle in ten. The
   entries then ended within one fine code of the known values at alpha
   0.824.

8.39 Table holding the line the gain could not
   With a DTC too fast for the gain field (the testbench's gain-limit case)
   the free entries took up the part of the straight line above the pinned
   entries, and the gain stepped off its limit to 4094. The table now holds
   while a coefficient is within 16 LSB of a limit, where the calibration
   counts it as sitting at the limit, and the gain stays at 4096.

8.40 Ratio overtaken by the segment entries
   A ratio LSB moves a fine code by at most 0.06 sixteenths, while a
   segment entry moved 2 sixteenths on each update that used it, so the
   segment entries took up a ratio error faster than the ratio could
   follow. In the logic testbench the ratio ended at 58.2 and 60.2 against
   57 with sampler offsets of +5 and -30 ps. The segment entries now step on
   one update in eight, and all four calibration cases end within 0.8 % of
   57.

8.41 DTC code over the period after the first split (CR-8)
   The code was first split into two stages behind the accumulator. A quick
   Yosys mapping to the kit's slow library, timed with OpenSTA at 8 ns with
   a 5 % derate and no wires, left -2.41 ns on the first stage (the
   subtraction 1 - r in front of the 17 x 16 multiplier) and -0.99 ns on
   the table's stage (saturation flag taken from the finished code, and the
   carry and borrow sums behind the kept one). 1 - r now has a stage of its
   own, the gain and ratio are copied into the code's first stage, the
   multiplier takes 13 gain bits and shifts r = 0 in place of a
   seventeenth row, the three sums run side by side and the flag comes
   from the uncorrected code. The slack is then +0.01 ns on the first
   stage, +0.89 ns on the second and +0.85 ns on the table's stage. The
   same mapping puts the logic's worst path (-8.14 ns) behind the feedback
   count's Gray synchroniser, outside the code.

8.42 Segment entry 3 short of its known value at alpha 0.6003
   In the table testbench (a behavioural DTC with a known bow and a known
   straight part) every entry ends within one fine code of its known value
   at alpha 0.824, and the gain within 0.5 LSB at both words. At alpha
   0.6003 segment entry 3 ends at -0.6 sixteenths against -18.2, and the
   ratio 1.5 % low. The entries are chosen by the uncorrected code, while
   the DTC takes the bow of the code applied. The mux A and B corrections
   (down to -7.6 fine codes in this case) move codes 48 to 55 into segment
   2, whose bow is zero, and the ratio takes up part of what remains. Not
   mended. The exact word 3/5 (alpha 0.600) sets five codes only, too few
   to fix twelve entries, so the testbench takes the low end of the range
   at 0.6003.

8.43 Model loop out of step after reset with the pipelined code
   The model's LMS run stopped at 29 ns with two feedback edges in one
   reference period. With the code formed ahead, the first edges after
   reset repeat the reset code (no carry, code 0) while the VCO runs at
   the word, and the loop closed straight from reset slips. Both d_cosim
   wrappers now give the logic three 40 ps clock pulses in the reference's
   low half after the release, which flush the pipeline, so that the
   image leaves the first sum on the first reference edge as the
   single-cycle logic did. The image then matches the single-cycle
   reference edge for edge from reset in ``synth_ctrl_cosim_tb``. In
   silicon the start-up sequence holds the DTC at code 0 through the
   preset and the band search, so the pipeline fills long before the code
   is used.

8.44 DTC bow left after calibration (``frac_spur`` and ``jitter``, attempt 2)
   Before this attempt the rows read 5.482, 11.284 and 0.995 ps of jitter
   and -36.93, -32.59 and -55.67 dBc at typical, slow and fast, with the
   coarse line of the model's measured table bowed by 26.1 ps at typical.
   The logic now carries the correction table of rule 4 (an entry for each
   tap of mux A and mux B and for each fine segment, in sixteenths of a
   fine code, added to the fine code with a carry or borrow at the ratio),
   and the model's LMS emulation carries the same table. Trained from
   empty at the loop's word, the table settled in 471 us at typical. Left
   to go on learning at every word of the set, it drifted near 2/3, where
   the codes in use move slowly and the loop follows their error: 12.457 ps
   and -31.92 dBc at typical. Held after training, as the hold bit allows,
   it brought the words beside 2/3 to 2.6 ps, but the ratio then drifted
   to 8750 against 10888 beside 9/11, which gives 6.437 ps of jitter and
   -35.80 dBc at typical (alpha 0.8184). The departure of the worst word's
   DTC error from its line reads 29.88 ps without the table and 32.02 ps
   with it, so the table does not yet remove the bow there. At slow (bow
   68.8 ps) the same run gives 8.069 ps and -35.06 dBc beside 2/3 (alpha
   0.6675), with departures of 32.53 ps before the table and 46.91 ps after
   it, and the table settled in 369 us. At fast the model stopped in its
   LMS run with the trim not settled (status 0401, trim 5 at 41 us, gain
   and ratio not moving), so fast gave no figures. Its cause was not found
   in this attempt. The next attempt is to hold the coefficients with the
   table at words whose codes move slowly, or to train the table over a
   sweep of words.

   These runs still read the DTC through the steps deck that 6.12 mended.
   On the mended table the model bench of this revision's integration
   runs (signoff sim at each corner) read 0.747, 0.994 and 0.745 ps of
   jitter and -59.84, -56.15 and -60.55 dBc at typical, slow and fast,
   with the table trained at the loop's word and held, and the LMS run
   settled at fast. Both rows are met. The same tree without the table
   read 0.822, 1.087 and 0.83 ps and -57.48, -53.67 and -57.29 dBc.

8.45 DTC-sign fault no longer applied to the pipelined code
   The planted DTC-sign fault is a patch on the code's first stage, and
   once the code was pipelined (8.41) the patch no longer applied, so the
   fault would have failed to run at the end of CI. ``git apply --check``
   showed it before the whole of CI ran, and the patch was rewritten for
   the pipelined stage. Applied to a copy, it makes ``make rtl-test``
   fail on the code cases' coarse steps, as before.

8.46 Lines of the running calibration (``frac_spur`` and ``jitter``, attempt 3)
   The word set of 8.44 is evaluated with the trim fixed and the
   coefficients at their means, so it saw no line made by the calibration
   itself. The model bench now also starts the event-driven loop cold at
   alpha 0.6003, 0.7030 and 0.8003 with calibration running and every
   other register at reset, with the DTC's code table and the sampler's
   offset and trim step of the corner, and takes the lane clock over
   131 us from 400 us after the release. On the logic before this note it
   read -36.96, -39.34 and -39.61 dBc at typical and -37.14, -37.18 and
   -36.36 dBc at fast, each line at 45 to 61 kHz, and at slow -54.01 and
   -46.29 dBc at 0.7030 and 0.8003 while at 0.6003 the calibration failed
   (-12.13 dBc at 191 kHz). With the steps of the model bench's fit in
   place of the code table the same runs read -35.9 to -37.7 dBc at
   typical.

   There were two causes. The trim dithered between two codes, a window
   of 1024 cycles each, and the sign-LMS followed the threshold: the gain
   moved by about 38 LSB each window (61 kHz), and the table with it. And
   a threshold off the loop's mean error biases ``early``, while the loop
   itself takes up any shift common to the DTC's delays, so the LMS
   integrated the bias wherever its regressor's sign was unbalanced. At
   slow near 3/5 the codes in use lie two coarse steps apart with the
   same fine part, and the ratio and mux A entries 1 and 3 ran to their
   limits.

   The fix has four parts. Updates taken with ``early`` high may outnumber
   those taken with it low by 15 at most, for the coefficients and for
   the table apart. The third reversal of the trim in a row holds it at
   whichever of its two codes left the count nearer 512. The segment
   entries step on updates 0 and 9 of every 16, because balanced updates
   tend to alternate in sign. ``RATIO`` resets to 44.25, the typical DTC's
   ratio, in place of 57.0, because at such words the ratio is hardly
   observed and stays near its start. Runs on the way, all at the three
   corners with the code table except where said:

   - strictly alternating updates, trim left to dither, steps in place of
     the table: -58.2 to -60.3 dBc at typical and -60.4 to -68.4 dBc at
     fast, but at slow the ratio kept its reset value at 0.6003 and 0.8003
     (-35.4 dBc at 191 kHz both);
   - at most 15 of one sign, trim left to dither, steps in place of the
     table: -49.4 to -54.2 dBc at typical and fast, still at 61 kHz, from
     the 30 updates of one sign taken at each trim step;
   - the same with the trim held once settled: the trim settled at code
     16 in its first window, while the gain was still 30 % off, and held
     there 18 ps from the balance, so the balanced LMS starved and the
     ratio stayed at its reset value (-52.6 dBc at typical, 0.7030);
   - the trim held at its first reversal: in the RTL testbench with
     30 ps of sampler offset a reversal made while the gain was 20 % off
     held the trim two codes short, and the ratio missed its 2 % bound;
   - the trim held at the third reversal on the code in use, ratio reset
     44.25: -40.34 dBc at slow and 0.6003 (trim 12, 4.2 ps below the
     balance, where code 13 lay 1.0 ps above it);
   - the ratio reset at 57.0, the trim held at its first reversal: the
     ratio ended at 54.96 and the line at -37.1 dBc there.

   The model bench of commit 0e84834 (signoff sim at each corner) reads
   -59.63, -42.56 and -58.93 dBc for the running calibration, with the
   status clear and the trim on one code in every run, and the spur row
   -59.48, -42.56 and -58.80 dBc. The worst line is at slow and 0.6003, at
   374 kHz, where the ratio still rises from 44.25 towards the fitted
   48.1 at about 2.7 LSB a microsecond through the window (11686 of 12322
   at its end) and reaches it only about 750 us after the start. Its
   sawtooth gives 3.58 ps of deterministic jitter, so the jitter row reads
   1.308, 3.637 and 1.324 ps and misses at slow. The relock row, whose
   step up had not settled since 8.38 because the trim's windows resumed
   after the word step, now reads 6.47, 10.47 and 1.66 us.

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

9.14 Lock run with the blocks of this revision (``lock_transistors``, attempt 1)
   With the four-slice VCO, the replica-biased ILFD, the pump of 7.14,
   the detector of 7.20, the DTC of 6.7 to 6.11 and the regulator of 1.9
   together, the lock run at typical read 47.514 ps over its last 32
   cycles against 12.719 ps before, and 38.9 % against the model
   (9.05 % before). The start was 103.648 ps and the drift -0.068 ps.
   After the close the error follows a sawtooth of about 8 ps a cycle
   that jumps back by about 28 ps every fourth cycle, around a mean of
   about -27 ps, while the model settles to -2 to -7 ps. At alpha 0.7299
   the residue falls by 0.27 a cycle, so a sawtooth of that slope is what
   a DTC gain about 1.9 % away from the fixed gain of the run (2869, from
   the mean coarse step of the DTC steps deck) gives, and the offset is
   not in the model either. The ten-cycle runs moved the same way (51.55
   and 58.02 % at typical and slow against 26.97 and 30.78 %), while the
   DTC of this revision with the other blocks of the revision before read
   28.71 % at typical, so the cause lies in how the new blocks combine,
   most likely the DTC's departure from its line in the loop's own
   deck (26.1 ps over the coarse codes at typical in the model's table,
   where the ``dtc`` bench reads 1.24 ps) or the pump's charge slopes
   (167.6 uA up and 194.6 uA down in the model's pump deck, within 1.5 %
   when held). It was not
   found in this revision. The plot in ``doc/lock_transient.png`` is of
   this run.

9.15 Ten cycles against the model (``model_agreement``, attempt 2)
   The pattern of 9.13 came from the run's fixed gain and not from the
   DTC's code table. The steps deck that gave the gain took its codes
   during the regulator's sag (6.12), and the DTC of the loop stepped
   about 1.7 % less than the gain assumed, while the model's linear DTC
   stepped exactly as the gain assumed, so only the transistors showed
   the sawtooth. The gain is now taken from the steps deck on its stiff
   rail, with the coarse step moved to the loop's own rail (the mean of
   vddt over the open loop's last 16 ns, at -0.259, -0.299 and
   -0.209 ps per mV of rail, typical, slow, fast). The model's DTC
   carries the measured table of every code, scaled to the same rail, in
   the ten-cycle run and in every other loop run of the model. The cycles
   bench now writes the code (cc, cf) that the logic applied to each
   cycle beside the code that the model applied, and prints
   ``code_differences``. In the first run with the table the codes
   differed on all ten cycles, because the model's logic left reset at
   the start of the preset and its accumulator ran ten cycles ahead of
   the transistors'. In the comparison runs it now leaves reset at the
   release, as in the transistor loop. The ten-cycle runs now read 11.29,
   13.36 and 13.72 % (typical as the worse of runs a and b, slow, fast)
   against 20 %, with the same code on every cycle in both, no count or
   sign error, and 1736, 1167 and 1070 CPU s (51.55, 58.02 and 8.87 %
   before). The first typical run with the table, with the accumulators
   apart, read 12.72 %.

9.16 Lock run with the gain at the loop's rail (``lock_transistors`` and ``model_agreement_lock``, attempt 2)
   The sawtooth of 9.14 had the same cause as 9.15. The DTC steps deck
   took code 0 at its third edge and code 15 at its seventh, in the sag of
   its regulator, and read a mean coarse step of 150.94 ps, where the DTC
   steps 148.89 ps on a stiff 1.0 V rail and 148.36 ps at the loop's rail
   (1.0021 V). The gain of 2869 was 1.7 % below the 2919 that the loop
   needs. With the gain and ratio (2919 and 11340 against 2869 and 11784)
   from 6.12 and 9.15, the lock run at typical read 34.269 ps over its
   last 32 cycles (47.514 ps before), with a start of 103.648 ps, a drift
   of -0.994 ps and 2402 CPU s. The sawtooth is gone, and the error
   changes by 1 to 3 ps from cycle to cycle. The error now falls smoothly
   through zero near 0.15 us, overshoots to -34.3 ps near 0.3 us and
   returns only to -23.5 ps by the end of the run, while the fitted model
   overshoots to -7.7 ps and settles near -2 ps. That run's comparison,
   with the model's accumulator still ten cycles ahead, read 26.49 %
   (38.9 % before). Run again by hand on the same trajectory with both
   accumulators starting together, the comparison reads 25.79 %. The
   remaining miss of both rows is the transistor loop's deeper overshoot
   and slow tail, which the fitted pump, filter and VCO gain do not give.
   Over the run's last 160 ns vtune averages 0.6053 V while the C1 node
   sits at 0.5995 V and still rises, so about 0.22 uA still flows into C1
   through R1, which the pump draws from about 10 ps of error. The loop
   needs vtune about 5 mV above the preset at which the open loop set the
   word (3.4 mV in 9.6), and the model's VCO, which runs exactly at the
   word's frequency at mid-rail, does not. The cause of that shift and the
   pump's unequal up and down currents (9.14) are the suspects. Neither
   was mended in this revision.

9.17 No operating point for the ten-cycle run at slow with the five-bit detector
   With the five-bit phase detector the whole loop's operating point at
   slow failed through dynamic gmin, true gmin and source stepping, while
   the same deck with the earlier detector at trim code 8 converged by
   source stepping and at trim code 0 failed too. The detector's reset
   loop (armed, clear, delay and reset) is the fragile part, as 7.22 found
   for the detector alone. The loop decks now start those nodes as the
   preset holds them (reset and clear at vddt, delay and armed low), and
   the same deck then converged by dynamic gmin stepping.

9.18 Settling run judged drifting by its fractional pattern
   With the model's DTC from its code table, the settling run at fast
   ended with a pattern of about 2 ps either way from the DTC's fine
   steps, and the means of the first and last 8 of its last 32 cycles
   differed by 1.02 ps against the 1 ps that marks a drift, although the
   means of its last ten 32-cycle blocks lay between 0.79 and 1.70 ps with
   no trend. The run is now judged on 16-cycle means 48 cycles apart, and
   its worst error is taken over 64 cycles in place of 32, which can only
   raise it. The same run then read 0.705 ps of drift and 2.173 ps of
   error.

9.19 Main job stopped before its plot on a missed row
   On a clean clone of this revision ``make lock`` ran the loop (34.443
   ps, 26.08 %) and stopped before its plot, because ``signoff sim`` ends
   with an error when a row misses and make then skips the plot. The
   target now makes the plot from the run's folder whatever the rows
   give, and then fails with the run's status. The plot of that run was
   made with the same command. The changed target was not run whole.
