.. ---------------------------------------------------------------------------
.. registers.rst   control logic and its register map
.. ---------------------------------------------------------------------------

synth_ctrl: control logic and registers
=======================================

1. Design
---------

``synth_ctrl`` is the synthesiser's control logic. It is clocked by the raw
125 MHz reference on ``ref_clk`` and reset asynchronously by ``rst_n``. A
first-order accumulator of the 24-bit frequency word sets the modulus
control ``mc``, and its residue r gives the DTC code, a delay of
(1 - r) x gain coarse steps split into a coarse code ``cc`` and a fine code
``cf`` by the fine-to-coarse ratio. A correction table trained by the
sign-LMS is added to the fine code before the code leaves.

The code is formed in a pipeline three reference edges deep, so that
neither multiplier shares a period with the other or with the table. The
accumulator runs three edges ahead of the code that it sets, and its carry
and residue travel through the pipeline beside the code. ``mc``, ``cc``,
``cf`` and the signs used by the LMS of one sum therefore leave on the same
reference edge, straight from flip-flops. The first three edges after reset
repeat the reset code (``mc`` low, ``cc`` and ``cf`` at 0), as if reset had
been released three edges later.

A sequencer brings the loop up from reset. It presets the filter and clears
the phase detector through ``pre`` with the DTC at code 0, searches the VCO
band, releases the preset, waits for lock and then runs the calibration.
The ILFD band follows the VCO band through a linear map held in registers,
and both bands change on the same reference edge. Feedback edges on ``fb``
are counted in their own clock domain and cross to the reference domain as
Gray code through two flip-flops.

The logic is split into one module a file under ``rtl/``.

.. table:: Modules of the control logic.

   ==================  =========================================================
   Module              Function
   ==================  =========================================================
   ``accumulator``     24-bit accumulator of the frequency word
   ``dtc_code``        pipelined coarse and fine DTC code with table correction
   ``dtc_table``       DTC correction table, trained by sign-LMS
   ``fb_counter``      feedback edge count, Gray-coded into the reference domain
   ``band_search``     binary band search and the 4096-cycle comparison
   ``band_step``       VCO band for a new word from the landing
   ``band_map``        ILFD band from the VCO band
   ``lock_detect``     lock and loss of lock from 256-cycle windows
   ``calibration``     sign-LMS of gain and ratio, sampler trim, failure
   ``registers``       register block on the parallel bus
   ``sequencer``       start-up and relock sequence
   ``synth_ctrl``      top level
   ==================  =========================================================

2. Ports
--------

The ports of ``synth_ctrl`` are listed below. Every output except
``bus_read_data`` is registered on the rising edge of ``ref_clk``.

===================  =========  ==================================================
Port                 Direction  Function
===================  =========  ==================================================
``ref_clk``          input      125 MHz reference
``rst_n``            input      asynchronous reset, active low
``fb``               input      feedback edges from the DMD, asynchronous
``early``            input      sampler decision, high when ``fb`` rose first
``bus_address``      input      register address, 4 bits
``bus_write_data``   input      write data, 16 bits
``bus_write``        input      write strobe, sampled on the rising reference edge
``bus_read_data``    output     contents of the addressed register
``mc``               output     modulus control of the DMD
``cc``               output     DTC coarse code, 4 bits
``cf``               output     DTC fine code, 6 bits
``vco_band``         output     VCO band, 5 bits
``ilfd_band``        output     ILFD band, 4 bits
``pre``              output     filter preset and phase detector clear
``trim``             output     sampler clock trim, 5 bits
===================  =========  ==================================================

3. Bus
------

The bus is synchronous to ``ref_clk``. A write takes place on the rising
edge on which ``bus_write`` is high, and ``bus_read_data`` shows the
addressed register without a strobe. Reads have no side effects.

A write that the block cannot take is refused. It sets the sticky refused
bit of ``STATUS`` and changes nothing else. Writes to an address with no
writable register (12 to 14), words outside alpha 0.600 to 0.824, codes
beyond their field and malformed ``TABLE`` writes are refused, as listed in
section 6.

4. Register map
---------------

The registers are listed below with their reset values.

=======  ==================  ======  =========  ===========================================
Address  Name                Access  Reset      Contents
=======  ==================  ======  =========  ===========================================
0        ``WORD_LOW``        rw      0xF7CF     word bits 15:0, held until ``WORD_HIGH`` is written
1        ``WORD_HIGH``       rw      0x00B3     word bits 23:16 in bits 7:0; a write applies the word
2        ``CONTROL``         rw      0x0040     control bits, table below
3        ``STATUS``          r, w1c  0x0000     status bits, table below
4        ``MANUAL_BANDS``    rw      0x0810     manual VCO band in bits 4:0, manual ILFD band in bits 11:8
5        ``MAP_SLOPE``       rw      0x05D3     ILFD map slope, unsigned, 12 fractional bits (0.36401)
6        ``MAP_OFFSET``      rw      0x04F6     ILFD map offset, unsigned, 12 fractional bits (0.31006)
7        ``GAIN``            rw      0x0F00     DTC gain in coarse steps per output period, 8 fractional bits (15.0)
8        ``RATIO``           rw      0x2C40     fine codes per coarse step, 8 fractional bits (44.25)
9        ``TRIM``            rw      0x0010     sampler clock trim in bits 4:0 (16)
10       ``STEPS``           rw      0x1010     LMS step of the gain in bits 7:0, of the ratio in bits 15:8
11       ``TRIM_TOLERANCE``  rw      0x0040     allowed distance of the early count from 512, bits 8:0
12       ``BANDS``           r       0x0610     VCO band in bits 4:0, ILFD band in bits 11:8
13       ``LANDING_COUNT``   r       0x0000     feedback count of the landing band over 4096 cycles, bits 12:0
14       ``LANDING``         r       0x8000     landing band in bits 15:11, band step count (signed) in bits 9:0
15       ``TABLE``           rw      0x0000     correction table access, section 7.3
=======  ==================  ======  =========  ===========================================

``BANDS`` reads 0x0810 only while reset is held. From the first reference
edge after the release its ILFD field follows the map of VCO band 16
(round(0.36401 x 16 + 0.31006) = 6), so the register reads 0x0610 from then on.

Reads of ``WORD_LOW`` and ``WORD_HIGH`` return the word in use, not a
lower half waiting for its upper half. A write to ``GAIN``, ``RATIO`` or
``TRIM`` loads the value that the loops start from, and a read returns the
value in use. The reset word is alpha 0.703.

The LMS steps are in sixteenths of the coefficient's least significant bit,
so the reset step is one LSB an update. The band step count is the change of
the 4096-cycle count from a band to the next higher band number, and is
negative because a higher band number gives a lower frequency.

The control bits are given below. Bits 15:7 must be written as zero.

===  =======================  =========================================================
Bit  Name                     Function when set
===  =======================  =========================================================
0    start                    run the start-up sequence; when clear the logic idles
1    calibration enable       run the LMS and the trim loop while locked
2    manual band              VCO band from ``MANUAL_BANDS``, no band search
3    manual ILFD              ILFD band from ``MANUAL_BANDS`` instead of the map
4    manual trim              trim held at ``TRIM``, trim loop off
5    manual coefficients      gain and ratio held at ``GAIN`` and ``RATIO``, LMS off
6    preset                   ``pre`` asserted while the logic idles
===  =======================  =========================================================

The status bits are given below. A write of one clears a sticky bit, and a
write to any other bit is refused.

=====  ==================  ==============================================================
Bit    Name                Meaning
=====  ==================  ==============================================================
0      lock                lock declared (read only)
1      calibration failed  sticky, a failure of section 7.4
2      refused write       sticky, a write was refused
3      search done         a band search has landed since the last search began (read only)
4      trim settled        the trim loop has settled (read only)
10:8   state               sequencer state, table in section 5 (read only)
=====  ==================  ==============================================================

5. Start-up sequence
--------------------

While ``start`` is clear the logic idles. The accumulator and the DTC code
run from reset with the word, gain and ratio in the registers, the first
real code leaving on the fourth reference edge, ``pre`` follows the preset bit and the bands come from
the registers or the map. This is the manual state for bring-up and for
the transistor benches.

Setting ``start`` runs the states below. Clearing it returns the logic to
idle from any state.

=====  =========  ====================  ===========  ====================================================
Value  State      ``pre``               DTC code     Leaves
=====  =========  ====================  ===========  ====================================================
0      idle       preset bit            running      when ``start`` is set
1      preset     high                  0            after 256 cycles, to acquire with a manual band, else to search
2      search     high                  0            when the search lands, to acquire
3      acquire    low                   running      on lock, or to preset after 128 windows without it
4      locked     low                   running      to preset on the first slipped window
5      step       low                   running      when the new band is set, to acquire
=====  =========  ====================  ===========  ====================================================

The band search sets each bit of the 5-bit band from the most significant
down, after 33 settling cycles (32 and one for the count's decode
register), and keeps it while the band counts 256 or
more feedback edges in 256 reference cycles. The chosen band is then
counted over 4096 cycles, and the count tells on which side of the target
it lies. Its neighbour on the other side is counted too, and the nearer of
the two is kept. Where the neighbour lies on the same side, the count
walks on one band at a time until the target is bracketed, because the
one-edge error of the 256-cycle count can leave the binary result two
bands off when the band step is below 13.7 MHz at the VCO. The landing
band, its count and the band step count are kept. Where the chosen band is
band 0 or 31 and the target lies beyond it, the band behind it is counted
instead and the search lands on the nearer of the two.

Each count is closed into a register and judged over 4 cycles before the
band moves. A bit of the binary search therefore takes 293 cycles and a
4096-cycle count 4,133 cycles. A search whose first neighbour brackets the
target takes 9,731 reference cycles (78 us) from its start to its landing,
and every further band walked adds 4,133 cycles.

Lock is declared after 64 consecutive windows of 256 reference cycles that
each hold exactly 256 feedback edges, and dropped on the first window that
does not. A loss of lock restarts the band search. With the feedback 0.01 %
off frequency a window slips once in 39, so 16 clean windows would still
occur there, and the qualification is 64 windows (131 us) to keep lock off
at that offset.

A word written while locked or acquiring never starts a search. The new
band is b0 + round((f_new - f0) / s) from the landing band b0, its
frequency f0 from the 4096-cycle count and the band step s, all taken at
the landing word. The products are formed one bit a cycle and the quotient
one bit in three cycles, so the choice takes 39 cycles, and the ILFD band
follows through its map on the same edge. With a manual band, or before
any search has landed, the word only restarts the lock wait. A word
written during the preset or the search restarts the preset.

Every word write clears the lock detector, so lock is declared again only
after 64 clean windows at the new word (131 us). A slipped window in the
meantime restarts the count and does not preset the filter.

The ILFD band is round(slope x VCO band + offset), limited to 0 to 15.

6. Refused writes
-----------------

The writes below are refused. Every other write to addresses 0 to 11 and
15 is taken.

=====================  ==============================================================
Address                Refused data
=====================  ==============================================================
1 ``WORD_HIGH``        bits 15:8 not zero, or a word below 10066330 or above 13824426
2 ``CONTROL``          any of bits 15:7 set
3 ``STATUS``           bit 0, or any of bits 15:3, set
4 ``MANUAL_BANDS``     any of bits 15:12 or 7:5 set
7 ``GAIN``             below 0x0800 (8.0) or above 0x1000 (16.0)
8 ``RATIO``            below 0x2000 (32.0) or above 0x4000 (64.0)
9 ``TRIM``             any of bits 15:5 set
11 ``TRIM_TOLERANCE``  any of bits 15:9 set
12 to 14               every write
15 ``TABLE``           index 12 to 14, index 0 to 11 with bit 11 clear and bits 10:0
                       not zero, or index 15 with any of bits 11:1 set
=====================  ==============================================================

The word limits are the words nearest alpha 0.600 and 0.824.

7. Calibration
--------------

7.1 Gain and ratio
~~~~~~~~~~~~~~~~~~

The calibration runs only while the loop is locked and calibration is
enabled. The sampler decision ``early`` passes two synchroniser
flip-flops. The code leaving on edge n sets reference edge n + 1, whose
decision reaches the second synchroniser flip-flop on edge n + 3, and the
signs of that code are delayed by three edges to meet it. This assumes
that the decision arrives less than one reference period after its
reference edge.

The gain moves by +sign(early) x sign(r - 1/2) and the ratio by
-sign(early) x sign(f - 1/2) on every update, where f is the fine part of
the delay before the table's correction, taken as fine code x 512 >=
``RATIO``. The signs follow from the feedback edge being early by r output
periods while the DTC delays the reference by (1 - r) x T_out x gain, with
``early`` high when ``fb`` rose before the delayed reference. The polarity
of ``early`` must be checked against the phase detector's own bench.

The LMS updates only while the trim is settled. It skips edges whose code
is at full scale (coarse code 15 with a corrected fine code above 62, or a
delay beyond code 15) and edges whose correction borrows below code 0.

The updates are balanced in ``early``. Updates taken with ``early`` high
may outnumber those taken with ``early`` low by at most 15, either way, and
an edge that would pass that bound makes no update. The count clears while
calibration is not running and on a write to ``GAIN`` or ``RATIO``. A
sampler threshold away from the loop's mean phase error biases ``early``,
and the loop itself takes up any shift common to the DTC's delays, so a
plain sign-LMS integrates that bias wherever its regressor's sign is
unbalanced, for as long as the bias lasts. Paired with a decision of the
other sign, the bias cancels, while a burst of one sign after a step of
the error still passes whole.

The ratio's reset value is the typical DTC's ratio. Near a word whose
residues slide slowly past a fraction of small denominator, the fine parts
of every code in use move together and the ratio is hardly observed, so it
stays close to the value that it starts from.

7.2 Sampler trim
~~~~~~~~~~~~~~~~

The trim loop counts ``early`` over windows of 1024 reference cycles. A
count above 512 plus the tolerance lowers the trim, and a count below 512
less the tolerance raises it, because a higher trim delays the sampler
clock and makes ``early`` high more often. The trim runs from 0 to 31 and
starts at 16. It is settled when the count lies within the tolerance, or
when a step reverses the one before it, because a trim step can be coarser
than the spread of the phase error. The third reversal in a row does not
step. It holds the trim at the code in use, settled, until calibration
stops or ``TRIM`` is written, so a balance between two codes, also next to
a limit, ends settled on one of them and not failed. A single reversal is
not held, because one made while the gain is still far off is followed by
steps the same way once the LMS has converged. A held trim does not follow
a later drift of the balance, and a restart of calibration trims again.

Left to dither, the trim moved the sampler threshold by one step every
window, the LMS followed the threshold, and the lane clock carried a line
at 61 kHz of up to -35 dBc. A write to ``TRIM`` restarts the window and
clears the settled bit. With manual trim set the trim is held and counts
as settled, so the LMS runs.

7.3 Correction table
~~~~~~~~~~~~~~~~~~~~

The table (module ``dtc_table``) removes the DTC's tap-wise and smooth
nonlinearity. It holds 12 signed 11-bit entries in sixteenths of a fine
code, from -1024 to 1023 (-64 to 63.94 fine codes), all 0 after reset. The
entries are selected by the uncorrected code as given below.

.. table:: Entries of the correction table.

   =======  ===============  =========================
   Entries  Selected by      Part of the DTC
   =======  ===============  =========================
   0 to 3   ``cc[1:0]``      tap multiplexer A
   4 to 7   ``cc[3:2]``      tap multiplexer B
   8 to 11  ``cf[5:4]``      fine segments
   =======  ===============  =========================

The three selected entries are summed and added to the fine part in
sixteenths before it is rounded to a fine code. A fine code pushed above 63
by a positive correction carries into the coarse code, and one pushed below
0 borrows from it, the fine code moving by one coarse step (``RATIO`` fine
codes) and being limited to 0 to 63. A carry from coarse code 15 gives code
15 and fine code 63, and a borrow from coarse code 0 gives code 0 and fine
code 0. A fine code that saturates at 63 without a positive correction
stays there as in the plain code, so an empty table leaves every code
unchanged. A delay beyond code 15 leaves at 15 and 63 with no correction.

On every update the entries used by the code step by -sign(early) in steps
of 2 sixteenths, so ``early`` high steps them down. The segment entries
step on one update in eight only (updates 0 and 9 of every 16), because a
ratio LSB moves a fine code by less than a sixteenth and the ratio must
stay the faster of the two loops. The table's updates are balanced in
``early`` as in section 7.1, with a count of its own, so they tend to
alternate in sign, and an even and an odd update keep the segments'
steps from taking one sign only.
The table has a synchroniser of its own on ``early`` and meets the decision
three edges after the code, as in section 7.1. On a metastable edge it can
therefore take the other sign from the coefficients once. The coarse
entries are read one cycle before the segment entry, so an update between
the two reads can mix old and new entries on one code.

Five entries are pinned at zero and return to zero on every update, which
also undoes a bus write to them. The gain and the ratio carry the straight
line, so the table must hold none of it.

.. table:: Pinned entries.

   =======  ==============================================================
   Entry    Reason
   =======  ==============================================================
   0, 4, 8  shortest code, holds the offset of each part at zero
   6        holds the gain's line through multiplexer B at zero
   10       holds the ratio's line through the fine segments at zero
   =======  ==============================================================

Entries 6 and 10 are pinned in place of the entries of the longest code.
The longest code is met in only a few cycles in a thousand, too rarely to
hold the line, while coarse codes 8 to 11 and fine codes 32 to 47 are met
in at least one cycle in ten over the DTC's range at every corner.

The table updates on the same edges as the LMS (section 7.1). It is held
in addition while the gain or the ratio lies within 16 LSB of a limit,
because the table would otherwise take up the straight line that the
coefficient cannot, and while the hold bit is set. The hold bit is meant
for a table trained at a word whose codes sweep the range quickly. Near a
fraction of small denominator the codes in use move slowly, the loop
follows their error, and the entries drift.

The table is reached through ``TABLE`` (address 15). A write selects the
entry in bits 15:12 for reading, and the fields below give its action.
The reset value reads entry 0.

.. table:: Fields of ``TABLE``.

   =====  ==========  ================================================================
   Bits   Name        Function
   =====  ==========  ================================================================
   15:12  index       entry 0 to 11, or 15 for the hold bit
   11     write       set: bits 10:0 are written to the entry, clear: select only
   10:0   value       signed entry in sixteenths of a fine code, zero on a select
   0      hold        with index 15, table updates stopped when set
   =====  ==========  ================================================================

A read returns the selected index in bits 15:12, zero in bit 11 and the
entry in use in bits 10:0. With index 15 selected it returns 0xF000 with
the hold bit in bit 0. The writes that ``TABLE`` refuses are listed in
section 6.

7.4 Failure
~~~~~~~~~~~

Calibration fails in the cases below, and the failure sets the sticky
status bit. Sign-LMS pressed against a limit still steps off it now and
then, so a margin of 16 LSB stands for the limit itself. The counts clear
while calibration is not running, so that the sticky bit can be cleared.

.. table:: Failure rules.

   ================  ===============================================================
   Source            Rule
   ================  ===============================================================
   gain, ratio       within 16 LSB of a limit for 1024 consecutive updates
   table entry       within 16 (one fine code) of its limit for 1024 consecutive
                     updates
   trim              asks to step past 0 or 31 at the end of two consecutive
                     1024-cycle windows
   ================  ===============================================================

The limits are given below.

.. table:: Calibration limits.

   ===========  ========  ========  ==============================
   Quantity     Minimum   Maximum   Unit
   ===========  ========  ========  ==============================
   gain         8.0       16.0      coarse steps per output period
   ratio        32.0      64.0      fine codes per coarse step
   trim         0         31        trim steps
   table entry  -1024     1023      sixteenths of a fine code
   ===========  ========  ========  ==============================

8. Images for ngspice
---------------------

Two d_cosim images are built by ``make rtl``. ``build/rtl/synth_ctrl.vvp``
(wrapper ``tb/synth_ctrl_cosim.sv``) has ports ``ref_clk``, ``rst_n``,
``mc``, ``cc`` and ``cf``. It takes the word, gain and ratio from the
plusargs ``+word``, ``+gain`` and ``+ratio`` and, with ``+settings=1``, from
``settings.txt`` at every release of reset, and holds the logic in its idle
state with these settings forced onto its registers.
``build/rtl/synth_ctrl_full.vvp`` (wrapper ``tb/synth_ctrl_full_cosim.sv``)
has ports ``ref_clk``, ``rst_n``, ``fb`` and ``early`` in and ``mc``,
``cc``, ``cf``, ``vco_band``, ``ilfd_band``, ``pre`` and ``trim`` out. With
``+registers=1`` it works through ``registers.txt`` from every release of
reset, one line a reference cycle, and a falling reset stops the list. Its
lines are listed below.

.. table:: Lines of ``registers.txt``.

   ==============  ===============================================================
   Line            Action
   ==============  ===============================================================
   ``ADDR DATA``   a bus write, both in hexadecimal
   ``wait N``      the next line waits N more reference cycles
   ``lock``        the sequencer and the lock detector are put in lock, and run
                   on from there (a model run's calibration then starts at once)
   ``dump``        every register is printed as read on the bus
   ==============  ===============================================================

With ``+trace=1`` the image prints the state, the status, the gain, the
ratio, the trim and the bands whenever one of them changes and every 256
reference cycles.

9. Verification
---------------

The testbenches below are Icarus runs. ``make rtl-test`` runs the first
five, and ``tclsh benches/logic.tcl`` builds and runs the reset test and
prints ``reset_unknown_outputs``. The loop stand-in of ``synth_ctrl_tb``
is behavioural: a VCO band table with a tuning range of 16 MHz either side
of mid-rail, feedback edges that follow the reference once a band can
reach the target, and a DTC and sampler with their own steps, offset and
noise.

.. table:: Testbenches of the control logic.

   ============================  ==============================================================
   Testbench                     Checks
   ============================  ==============================================================
   ``synth_ctrl_tb``             registers and refused writes, accumulator and code, ILFD map,
                                 band search landing, lock and loss of lock, word steps,
                                 LMS convergence and the calibration failure
   ``synth_ctrl_cosim_tb``       ``mc``, ``cc`` and ``cf`` of the d_cosim image on every edge
                                 against the single-cycle code without the table, from
                                 plusargs and from ``settings.txt``
   ``synth_ctrl_full_cosim_tb``  register writes, waits, forced lock and a restart in reset of
                                 the whole-logic image from ``registers.txt``
   ``band_timing_tb``            band search trail, landing, count and band step, and band
                                 choices for new words, against known answers
   ``dtc_table_tb``              pipelined code against the single-cycle code, carries and
                                 borrows of the corrected code, ``TABLE`` access, training
                                 on a DTC with known bows, the three holds and the failure of
                                 an entry at its limit
   ``synth_ctrl_reset_tb``       output bits unknown after a reset held with unknown inputs
   ============================  ==============================================================

``synth_ctrl_tb`` holds the feedback 0.01, 0.05, 0.3 and 0.38 % off
frequency for 200 windows each, and lock must never be declared.

``dtc_table_tb`` trains the table at alpha 0.6003 and 0.824 and requires
every entry's mean within 16 of its known value. Segment entry 3 (entry 11)
at alpha 0.6003 misses this and is counted as a listed miss, which is
printed on every run without failing the testbench. Mux B entry 3 (entry
7) is never reached at these words and keeps its reset value.
