.. ---------------------------------------------------------------------------
.. dmd.rst   4/5 dual-modulus divider on the I clock
.. ---------------------------------------------------------------------------

dmd: 4/5 dual-modulus divider
=============================

1. Design
---------

The divider converts the I clock of the CML divide-by-2 to CMOS levels on
vddt and divides it by 4 when ``mc`` is low and by 5 when it is high. Its
rising ``fb`` edge is the feedback edge of the phase detector.

Each converter is an NMOS differential pair with a PMOS mirror load. The
divider's common mode (vdd - 0.2 V) lies above vddt, so the inputs are
coupled through 54 fF MIM capacitors onto gates biased at 0.75 vddt by an
rppd divider. An rppd tail sets 260 uA per pair at typical, and an inverter
turns the mirror output into the prescaler clock ``clk``. The Q converter
is a copy of the I converter whose outputs drive dummy loads equal to the
prescaler's, so the divide-by-2 sees the same load on I and Q.

The prescaler is three true single-phase clock (TSPC) flip-flops in a shift
chain, built from the block's own transistors. Each flip-flop is a p-latch,
a precharged stage and an n-latch, and its output is the inverse of its
data, so flip-flop 2 gives ``q2_b`` and an inverter restores ``q2``. The
p-latch of flip-flop 1 holds the next-state gate NOT(q2 OR (q3 AND mc)),
which gives the sequence below. By the same equation every state outside
it returns to the sequence within two clock periods, so no reset is needed.

.. table:: State sequence (q1 q2 q3) on successive rising edges of ``clk``.

   =======  ==========================================
   ``mc``   sequence
   =======  ==========================================
   0        100, 110, 011, 001, 100
   1        100, 110, 011, 001, 000, 100
   =======  ==========================================

The clock gates of the prescaler and the latch add up to 3.8 um of PMOS and
2.25 um of NMOS width, against 3.86 um and 2.22 um for the kit flip-flops
that the Q dummy load was sized to copy, so the dummy needs no change.

An n-latch output that stays high dips at the clock edge while its
precharged stage discharges (0.3 V on ``q1`` at the slow corner), which is
the usual TSPC glitch. Its clock device is kept narrow to limit the dip.
The dip reaches only pull-down gates of p-latches that are closed in that
phase and the decode, whose latch has already closed. On ``q2`` the
inverter filters it to about 20 mV at the fast corner.

``fb`` is not taken from a flip-flop. A NOR gate passes the inverted
converter output while the decoded state 110 is held in a transmission-gate
latch that is open only while ``clk`` is low, so ``fb`` cannot glitch when
the state changes and the flip-flops' clock-to-Q delay stays out of the
timing path. ``fb`` rises on the clock edge that enters state 011 and stays
high for about 0.9 ns at 603 MHz. The latch node is dynamic and is
refreshed every clock period, so the divider must be clocked for ``fb`` to
be defined. The decode NAND has 1 um pull-down devices because the latch
node, which carries the 8 um gate of the ``fb`` pull-up, shares its charge
with the NAND output when the latch opens and must be drained to ground
before the gated clock edge. With 0.5 um devices it was still at 0.07 V at
the edge at the slow corner, and the delay rose by 2.7 ps.

The flip-flops are dynamic, so the prescaler needs a running clock. After
a stop it returns to the sequence within two clock periods, as from any
other state. For the same reason the chain has no single DC state while
the clock rests at a DC level, and the operating point of the whole loop
failed with it (gmin and source stepping both failed). The subcircuit
therefore carries an ``.ic`` that starts the prescaler in state 100 with
the latch holding ``fb`` low. It holds only for the operating point of a
transient run.

The block holds 59 MOS devices: 22 in the converters and the ``fb`` gate,
and 37 in the prescaler (13 in flip-flop 1 with its next-state gate, 9 in
each of the others, the ``q2`` inverter and the decode NAND). The earlier
prescaler of kit cells (three ``sg13g2_dfrbpq_1`` of 32, an
``sg13g2_a21oi_1`` and an ``sg13g2_nand2_1``) held 106, and the block 128.

2. Ports
--------

The ports are listed below in the order of the subcircuit.

=========  =========  ========================================================
Port       Direction  Function
=========  =========  ========================================================
vddt       supply     regulated timing rail, 1.00 V
vss        supply     ground
ip, in     input      I clock from the divide-by-2, CML, 575 to 603 MHz
qp, qn     input      Q clock from the divide-by-2, equal load only
mc         input      modulus control from the logic through ``sg13g2_buf_1``
fb         output     feedback clock, CMOS on vddt, rising edge is the timing edge
=========  =========  ========================================================

3. Timing
---------

The ``fb`` edge that starts a division cycle comes from the rising crossing
of ip - in. Flip-flop 1 reads ``mc`` through its next-state gate only in
state 001, so ``mc`` is sampled on the second clock edge after ``fb``
rises, two output periods after the start of the cycle (3.3 to 3.5 ns). In
lock the ``fb`` edge lies 0.4 to 2.1 ns after the reference edge (with a
fixed DTC delay of 0.4 ns), and the logic changes ``mc`` within 1 ns of the
reference edge, so the sample is at least 2 ns from either change and the
carry of a reference edge sets the cycle that begins at the ``fb`` edge
near it.

The delay from the ip - in rising crossing to ``fb`` at half of vddt is
given below for the divide-by-2's weakest swing (0.3 V single-ended,
450 Ohm source, quarter-period edges), loaded by the phase detector's
input cells and 10 fF of wire. The sensitivity is the change of the delay
at 603 MHz for each mV that vddt rises. Most of it comes from the bias
divider, which makes the tail current follow vddt. The delay also depends
on the clock swing.

.. table:: fb delay, its supply sensitivity and vddt current (``make dmd-check``).

   =======  ============  ============  ============  ===========  ==========
   Corner   650 MHz (ps)  603 MHz (ps)  575 MHz (ps)  ps/mV        idd (uA)
   =======  ============  ============  ============  ===========  ==========
   typ      198.6         200.3         201.2         -0.279       498
   slow     236.6         238.7         240.1         -0.349       417
   fast     164.8         165.5         165.7         -0.212       623
   =======  ============  ============  ============  ===========  ==========

The same measurement on the kit-cell prescaler gave 200.2 ps and
-0.280 ps/mV at typical and 239.3 ps and -0.369 ps/mV at slow, both at
603 MHz. It was not repeated at fast, where the earlier check gave
165.3 ps.

The input capacitance at 600 MHz is 31 fF on ip and qp and 13 fF on in and
qn at typical, because the drain of the pair's output side carries the
Miller capacitance. It was measured with the kit-cell prescaler, and the
converters and the loads on their outputs are unchanged. I and Q stay
equal.

4. Check
--------

``make dmd-check`` runs the measurement tests and then the divider at the
typical, slow and fast corners (vddt 1.00, 0.97 and 1.03 V) at 650, 603 and
575 MHz. A first run with ``mc`` low finds the phase of ``fb``. A second
run repeats it and drives ``mc`` through ``sg13g2_buf_1`` with a seeded
random pattern of 16 levels that holds every change (0 to 1, 1 to 0 and
both holds). Each of its reference edges leads the ``fb`` edge of its cycle
by the 0.4 ns DTC delay plus a seeded random share of one clock period, as
in lock, and ``mc`` changes 1 ns after it. Each of these cycles must count
as many ip - in rising crossings as the ``mc`` level of the last reference
edge before it sets, and every ``mc`` change must lie at least 2 ns from a
sample edge. Twelve probe cycles follow, in which ``mc`` changes 0.35 ns
before or after the clock edge that should sample it. Every cycle must
count 4 plus the ``mc`` level at that edge, so a divider that samples on
any other edge miscounts. Two more runs at each corner at 603 MHz with
vddt moved by 20 mV either way give the supply sensitivity.

The check exits with a non-zero status on any wrong count, a misplaced
``mc`` change or a failed run, and writes its report to
``build/dmd_check/report.txt``. It takes 18 minutes of CPU time here.

The transient step is a 200th of the clock period (``DMD_STEPS``). A
typical run at 400 steps gave the same ``fb`` delay within 0.1 ps.
``DMD_CORNERS`` limits the corners.
