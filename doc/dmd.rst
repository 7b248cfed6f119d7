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

The prescaler is three ``sg13g2_dfrbpq_1`` flip-flops in a shift chain.
An ``sg13g2_a21oi_1`` feeds the first one with NOT(q2 OR (q3 AND mc)),
which gives the sequence below. By the same equation every state outside
it returns to the sequence within two clock periods, so no reset is needed.

.. table:: State sequence (q1 q2 q3) on successive rising edges of ``clk``.

   =======  ==========================================
   ``mc``   sequence
   =======  ==========================================
   0        100, 110, 011, 001, 100
   1        100, 110, 011, 001, 000, 100
   =======  ==========================================

``fb`` is not taken from a flip-flop. A NOR gate passes the inverted
converter output while the decoded state 110 is held in a transmission-gate
latch that is open only while ``clk`` is low, so ``fb`` cannot glitch when
the state changes and the flip-flops' clock-to-Q delay stays out of the
timing path. ``fb`` rises on the clock edge that enters state 011 and stays
high for about 0.9 ns at 603 MHz. The latch node is dynamic and is
refreshed every clock period, so the divider must be clocked for ``fb`` to
be defined.

The block holds 128 MOS devices: 22 of its own, three flip-flops of 32, the
next-state gate of 6 and the decode NAND of 4.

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
of ip - in. Flip-flop 1 reads ``mc`` through the next-state gate only in
state 001, so ``mc`` is sampled on the clock edge two periods after ``fb``
rises (3.3 to 3.5 ns) and must meet the flip-flop's setup time there
through the gate. In lock the ``fb`` edge lies 0.4 to 2.1 ns after the
reference edge (with a fixed DTC delay of 0.4 ns), and the logic changes
``mc`` within 1 ns of the reference edge, so the sample is at least 2 ns
from either change and the carry of a reference edge sets the cycle that
begins at the ``fb`` edge near it.

The delay from the ip - in rising crossing to ``fb`` at half of vddt is
given below for the divide-by-2's weakest swing (0.3 V single-ended,
450 Ohm source, quarter-period edges), loaded by the phase detector's
input cells and 10 fF of wire. The delay falls by 0.28 ps for each mV that
vddt rises at typical. Most of that comes from the bias divider, which
makes the tail current follow vddt: with the divider fed from a fixed
1.00 V the same hand run gave 0.05 ps/mV instead of 0.30 ps/mV. The delay
also depends on the clock swing, and is 166 ps at typical with a 0.6 V
swing.

=======  ============  ============  ==========
Corner   603 MHz (ps)  575 MHz (ps)  idd (uA)
=======  ============  ============  ==========
typ      200.2         201.1         529
slow     239.3         240.5         447
fast     165.3         165.6         656
=======  ============  ============  ==========

In a hand run at the slow corner and 603 MHz the flip-flops' data settled
at least 1.2 ns before the clock edge, and the held decode 0.52 ns before
the edge that it gates, which is the smallest setup margin in the block.
The divider counts correctly up to 1.05 GHz at the slow corner and stops
producing ``fb`` by 1.2 GHz.

The input capacitance at 600 MHz is 31 fF on ip and qp and 13 fF on in and
qn at typical, because the drain of the pair's output side carries the
Miller capacitance. I and Q stay equal.

4. Check
--------

``make dmd-check`` runs the measurement tests and then the divider at the
typical, slow and fast corners (vddt 1.00, 0.97 and 1.03 V) at 603 and
575 MHz. A first run with ``mc`` low finds the phase of ``fb``. A second
run repeats it, places 125 MHz reference edges as the loop would in lock
and drives ``mc`` from a 24-bit accumulator (alpha 0.824 and 0.6) through
``sg13g2_buf_1``, changing 1 ns after each reference edge. Every cycle
after 6 ns of start-up must count as many ip - in rising crossings as the
``mc`` level of the last reference edge before it sets. Two more runs at
typical with vddt moved by 20 mV either way give the supply sensitivity.
The check exits with a non-zero status on any wrong count or failed run,
and writes its report to ``build/dmd_check/report.txt``. It takes 13 to
17 minutes of CPU time here.

The transient step is a 200th of the clock period (``DMD_STEPS``). A
typical run at 400 steps gave the same ``fb`` delay within 0.1 ps.
``DMD_CORNERS`` limits the corners.
