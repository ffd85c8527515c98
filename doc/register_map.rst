..
   ============================================================================
   register_map.rst : APB3 registers of the 16-bit group logic
   ============================================================================

Register map
============

1 Access
--------

The group logic is reached through an APB3 slave on the group clock, which is
the recovered 160 MHz clock of bit 0. Addresses are byte addresses of 32-bit
registers, and only whole-word accesses are decoded. PREADY is always high, so
every transfer ends in its access phase. PSLVERR is asserted for a read of an
unmapped address and for a write to an unmapped or read-only address, and such
a write changes nothing. Bits not listed read as 0.

Registers that reach the bits (loop gains, ETL threshold, enables and the code
override) cross into each bit's own clock through two-flop synchronisers.
They must be written while the loops they steer are held, that is before
training starts or while a bit is forced. Values read back from a bit (codes,
offsets and status) are Gray-coded or single flags in the bit's clock and are
synchronised into the group clock, so a value read while it moves is either
the old or the new one.

2 Summary
---------

The registers are listed in the following table.

============  ================  ======  =================================================
Offset        Name              Access  Contents
============  ================  ======  =================================================
0x000         CTRL              RW      training and loop enables, restart, error clear
0x004         STATUS            RO      training state and group flags
0x008         LOOP              RW      DTL gains and ETL threshold
0x00C         TIMEOUT_ACQ       RW      acquisition time-out
0x010         TIMEOUT_SEARCH    RW      search time-out
0x014         TIMEOUT_CENTRE    RW      centring time-out
0x018         TIMEOUT_ALIGN     RW      word alignment time-out
0x01C         OVERRIDE          RW      manual D code, force and bit mask
0x020         FLAGS             RO      fail flags and lock status of the 16 bits
0x040 + 4b    BIT_CODES[b]      RO      D code, L and R offsets and eye width of bit b
0x080 + 4b    BIT_STATUS[b]     RO      loop status and PRBS7 error words of bit b
============  ================  ======  =================================================

3 Control
---------

3.1 CTRL (0x000)
~~~~~~~~~~~~~~~~

CTRL starts and restarts training. Its fields are given in the following table.

=====  ============  =====  ==========================================================
Bits   Field         Reset  Description
=====  ============  =====  ==========================================================
0      train_enable  1      1 lets the sequencer leave its reset state 64 words after
                            reset, restart or enable; 0 takes the sequencer to its
                            reset state from any state, clears the fail flags and
                            holds every bit in reset mode
1      restart       0      write 1 to restart training from the reset state and clear
                            the fail flags; reads 0
2      dtl_enable    1      0 stops every DTL from stepping D
3      etl_enable    1      0 stops every ETL from moving L, R and D
4      clear_errors  0      write 1 to clear the PRBS7 error counts; reads 0
=====  ============  =====  ==========================================================

3.2 STATUS (0x004)
~~~~~~~~~~~~~~~~~~

STATUS reports where training stands. Its fields are given in the following table.

=====  ============  ===========================================================
Bits   Field         Description
=====  ============  ===========================================================
2:0    state         0 reset, 1 acquisition, 2 search, 3 centring, 4 marker,
                     5 frame, 6 tracking
8      train_done    training has ended and the bits are tracking
9      train_fail    training has ended with at least one bit flagged
10     aligned       the FIFO read pointers are aligned on the frame word
11     train_marker  the DRAM side is asked for the marker words
=====  ============  ===========================================================

3.3 LOOP (0x008)
~~~~~~~~~~~~~~~~

LOOP holds the loop gains and the ETL threshold. Its fields are given in the
following table.

=====  ===========  =====  ============================================================
Bits   Field        Reset  Description
=====  ===========  =====  ============================================================
1:0    gain_p       0      proportional gain as a left shift of the filter input; at 0
                           eight agreeing votes make one step
5:4    gain_i       3      integral path weight as a right shift of 3 + gain_i bits of
                           the integrator, so 0 is the strongest
13:8   threshold    1      ETL threshold in mismatches per 64 transitions of a side; a
                           side moves out while its rate is at or below it
=====  ===========  =====  ============================================================

Each side of the ETL is scored over a window of 64 words, of which the first
8 are not counted because they still hold samples taken before the last move.
A side moves in after any window above the threshold. Until it has first moved
in, it moves out after every window at or below the threshold, and from then
on only after four such windows in a row, which takes it to about a 0.5 %
mismatch rate where a single window would leave it near 2 %. A side that
reaches 16 codes without a mismatch counts as found, so a D clock far off
centre still leaves the search.

The ETL averages R - L over about four windows. While the averaged midpoint
error is one code or more, D steps one code towards the midpoint. Below one
code the error is integrated, and D steps whenever the integral reaches half a
code window, so D alternates between the two codes about the midpoint and its
mean follows the fraction.

The DTL works on the majority vote less the vote offset b in steps of 1/16 of
a vote. In acquisition and search one code step needs an accumulated 8 votes
at gain_p = 0, and steps are at most one per 8 words. From centring on the
integral path is dropped, a step needs 32 votes, steps are at most one per 32
words, and the accumulator leaks 1/128 of itself a word, so the ETL places D
and the DTL follows only a drift of the edges.

3.4 Time-outs (0x00C to 0x018)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each time-out register holds a count of word clocks (6.25 ns) in bits 12:0. A
state that has not seen every included bit finish when its count is reached
flags the bits still waiting and moves on. The marker and frame states each
count TIMEOUT_ALIGN from their own start, so a bit that misses the marker is
flagged without using up the frame wait of the others. Once an included FIFO
shows the frame word, the other included FIFOs have two more group words to
show it, those that do not are flagged, and the rest are released together.
Tracking starts only then. The reset values are given in the following table.

================  =====  ===========
Register          Reset  Duration
================  =====  ===========
TIMEOUT_ACQ       1024   6.4 us
TIMEOUT_SEARCH    2048   12.8 us
TIMEOUT_CENTRE    1536   9.6 us
TIMEOUT_ALIGN     512    3.2 us
================  =====  ===========

3.5 OVERRIDE (0x01C)
~~~~~~~~~~~~~~~~~~~~

OVERRIDE sets a D code by hand on the bits of its mask. Its fields are given
in the following table.

======  =====  =====  ===============================================================
Bits    Field  Reset  Description
======  =====  =====  ===============================================================
6:0     code   0      D code of the masked bits
8       force  0      1 forces D of the masked bits to code and holds their DTL and
                      ETL; 0 lets the masked bits start training from code
31:16   mask   0      bit b selects bit b of the group
======  =====  =====  ===============================================================

A forced D moves to a new code by one code a word, the shorter way round, with
the two-word sign sequence at the quadrant boundaries, and L and R follow at
their held offsets. A new code is taken once it reads the same in two words,
so a code changed while forced never becomes a target half written. Unmasked
bits start training from code 0.

4 Group status
--------------

4.1 FLAGS (0x020)
~~~~~~~~~~~~~~~~~

FLAGS holds the result of training for every bit. Its fields are given in the
following table.

======  ======  ================================================================
Bits    Field   Description
======  ======  ================================================================
15:0    flags   bit b timed out in a training state, its eye width fell below
                8 codes from centring on, or its frame word came more than two
                group words after the first; cleared by a restart or while
                train_enable is 0
31:16   locked  bit b ended training unflagged and its FIFO is aligned
======  ======  ================================================================

5 Bit status
------------

5.1 BIT_CODES[b] (0x040 + 4b)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

BIT_CODES gives the codes that bit b holds. Its fields are given in the
following table.

======  ======  =================================================================
Bits    Field   Description
======  ======  =================================================================
6:0     code    D code, 0 to 127
13:8    left    L offset from D, two's complement, -16 to -1
21:16   right   R offset from D, +1 to +16
29:24   width   eye width read from the codes, right - left, 2 to 32
======  ======  =================================================================

The L rotator code is D + left and the R rotator code is D + right, both
modulo 128, and the midpoint error is (left + right)/2 codes.

5.2 BIT_STATUS[b] (0x080 + 4b)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

BIT_STATUS gives the loop status and the checker count of bit b. Its fields
are given in the following table.

======  ============  ==================================================================
Bits    Field         Description
======  ============  ==================================================================
0       acq_locked    the DTL step direction has reversed three times in acquisition
1       search_done   both sides have found an edge or reached 16 codes, and the
                      eye is 8 codes or wider
2       centred       the averaged midpoint error fell below one code, or the
                      centring steps turned back
3       marker_found  the word rotation gives the marker 16'h00FF
4       narrow        the eye width is below 8 codes
5       flag          the bit is flagged (as in FLAGS)
6       locked        the bit is locked (as in FLAGS)
23:16   errors        PRBS7 words read with any bit wrong since the last clear,
                      saturating at 255
======  ============  ==================================================================

The checkers compare each word read after alignment with the PRBS7 of the bit
(x^7 + x^6 + 1 from seed b + 1, bit 0 of a word sent first), which starts in
the word after the frame word 16'hFF00.
