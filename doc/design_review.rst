.. ===========================================================================
.. design_review.rst : faults found in the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed by reading only, before any design work, by reviewers who
had no part in it. Each finding below was worked as a concrete case and checked
by arithmetic. The table gives the failing case, its severity, the fix taken into
the design and the test or run that covers it. The last column says plainly
whether that test exists now or comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Equal rotator units are not linear in phase. The step runs from 8.0 to
       15.5 ps, and the code midpoint of L and R misses the time midpoint by up
       to 30 ps at D = 8 or 24 modulo 32.
     - high
     - Units sized by the arctangent law (phase_rotator), near-sine clocks from
       the two-pole CML buffers.
     - Now: the rotator bench in CI sweeps every code of quadrants 0 and 1 in
       its own run and holds the worst 16-code window of L to the rotator rows
       at slow and slow -40 C; the model and lane benches sweep every fourth
       code and interpolate. Not yet: model centring cases at k = 8 and 24.
       Most of the cold bow likely formed in the first-cut converter (failure
       note 25).
   * - R2
     - With fast edges the half-weight sum of D0 and D1 sits near zero for about
       300 ps, so E has no defined crossing.
     - high
     - Near-sine clocks through rotators and mixers, rail-to-rail edges only
       after cml_to_cmos. The E mixers are their own cell, edge_mixer, with
       tails 1.41 times a D mixer's, because the converters' delay grows as
       the swing falls and equal tails left E's swing at 0.72 to 0.92 of D's
       (failure note 20).
     - Now: the tree sweep prints every E clock's offset from the middle of its
       D pair at every corner, and the lane bench's edge_balance row holds the
       E votes' balance at typical, slow and fast. No bench prints the slope
       at the E crossing; the fixed-code tree runs of failure note 20, which
       printed E's swing against D's, were run outside the benches.
   * - R3
     - A loop delay of 5 to 9 words makes the bang-bang loop hunt by up to
       +-10 codes against +-2 budgeted.
     - high
     - Loop logic of each bit on its own recovered clock, three words or less,
       and at most one step per eight words.
     - Now: the logic bench case 'clean eye' (swing 2 codes peak to peak over
       2,000 words after lock; vote_to_rot_d_words = 3).
   * - R4
     - Midpoint and width computed on wrapped 7-bit codes wind up the bias.
     - high
     - L and R held as signed offsets from D.
     - Now: the logic bench case 'wrap' (bits locked at D in 0..15 and
       112..127).
   * - R5
     - Word assembly that follows the quadrant slips bits when D dithers across
       a quadrant boundary.
     - high
     - Fixed bit order, one word alignment per bit against the group PRBS7
       generator.
     - Now: the logic bench case 'word alignment' (dither across codes 32 and
       0, random divider phases).
   * - R6
     - Signs registered one word late glitch the clock on downward quadrant
       crossings.
     - medium
     - A pair changes its sign only in a word where it carries no current.
     - Now: the logic bench case 'sign sequence' (35 to 28 to 35 and 2 to 125
       to 2), and the rotator bench, which steps the transistor L rotator
       across code 32 at word rate in both directions in the whole tree at
       slow and slow -40 C and prints the largest reversal.
   * - R7
     - One-UI retiming hops fail with the kit's flip-flops at slow (690 ps
       needed against 390.6 ps).
     - high
     - Phase i captured on phase i+2, hops of 2 UI or more.
     - Now: the sampler bench with +-25 mV and a kit flip-flop as retimer at
       slow and slow -40 C, whose D, E and L/R margins rows hold at 0 ps or
       more, and the retimers in the transistor lane at every corner.
   * - R8
     - Run open loop on model codes, the lane samples late by the clock path
       after the rotator (about 100 ps at slow).
     - high
     - The codes are chosen from the delay of the whole loaded clock path to
       the sampler's decision instant, for every code.
     - Now: the clock sweep gives the edge of all ten sampler clocks for every
       code at each corner, the model takes them with the sampler's decision
       instant, and the logic on the model chooses the lane's codes. The
       lane's D0 offset from its E votes is held within 2 codes by the row
       edge_balance.
   * - R9
     - Unequal clock loads skew D0 against L and R by about 8 ps.
     - medium
     - Every rotator drives four mixer input pairs (replica mixers on L and R),
       every converter output drives one sampler and one clock buffer.
     - Now: the loads are in the clock tree, and its sweep at every corner
       prints the largest L and R offsets from D0 at equal codes
       (block.skew_l_to_d_ps, block.skew_r_to_d_ps). No row holds them to the
       plan's 3 ps yet; signoff/pending lists it.
   * - R10
     - Mismatch skews between phases were not budgeted.
     - medium
     - Clock input pairs sized for 3 mV sigma or less, and a +-16 ps line in the
       timing budget.
     - Now: the model bench's own 40 fixed-seed mismatch samples of the clock
       stages at each corner and slow -40 C, whose 3-sigma D skew the row
       clock_d_skew holds to 16 ps (see C2 in section 2).
   * - S1
     - With constant read data the ETL bias is still subtracted every word, so
       D walks one code per eight words off the eye while L and R see no
       mismatches.
     - high
     - Windows with fewer than 16 transitions on a side hold D, L, R and the
       vote offset b.
     - Now: the logic bench case 'constant data' (b not 0 before, 4,000
       constant words, no code moves, no error after).
   * - S2
     - With two-valued jitter (7/8 of edges on time, 1/8 late by 78 ps) the
       bias and D form two undamped integrators, and D swings about 3 codes
       each way.
     - high
     - The ETL steps D directly, and b is measured over the window after each
       step instead of integrated from the midpoint error.
     - Now: the logic bench case 'two-valued jitter' (centre and swing within
       2 codes over 2,000 words).
   * - S3
     - A shifted PRBS7 is still PRBS7, so PRBS7 alone cannot find the 16-bit
       word boundary.
     - high
     - The marker word 16'h00FF, unique under rotation, then the frame word
       16'hFF00, then PRBS7 from seed b+1.
     - Now: the logic bench case 'word alignment'.
   * - S4
     - Word FIFOs started at each bit's own first word join different words
       in one rd_data.
     - high
     - Read pointers aligned on the frame word in the group clock, checkers at
       the FIFO outputs.
     - Now: the logic bench case 'word alignment' (rd_data equals the words
       sent, one word across the 16 bits).
   * - N1
     - The DTL filter moves D in words without a transition, so after centring
       a vote offset of 0.44 to 0.88 walks D hundreds of codes in constant
       data, and half the bits drift during the marker.
     - high
     - The whole filter holds in a word without a transition, and the loops
       hold during the marker.
     - Now: the logic bench cases 'constant data' and 'word alignment'.
   * - N2
     - R scored against the transitions before D0 walks to +16 on data 1100,
       and centring puts D 5 to 6 codes right.
     - high
     - T_L counted against the bit before D0, T_R against the bit after, each
       side validated on its own.
     - Now: the logic bench case 'sparse sides' (1100 in both phases), and the
       planted logic fault tests/faults/logic.patch, which counts T_R against
       the bit before and fails that case.
   * - N3
     - An arithmetic mean of codes that dither across 127 and 0 lands 2 UI
       off.
     - high
     - Circular mean of the last 256 D codes.
     - Now: the unit test of model.codes.circular_mean with the known answer
       (80 x 126, 80 x 127, 48 x 0, 48 x 1 gives 127).
   * - N4
     - A dither of 4 codes peak to peak against swing and centre limits of 2
       codes fails most seeds.
     - medium
     - In tracking the filter drops its integral path and steps at most once
       per 32 words; the centre error is taken on the mean of 256 words.
     - Now: the logic bench cases 'asymmetric jitter', 'two-valued jitter' and
       'clean eye' at the ideal corner, and lock and asymmetric jitter at every
       corner in the model and lane benches. The centring margin is thin: at
       slow -40 C one word of the asymmetric case sat 3 codes off in a trial,
       a listed miss of that run.
   * - N5
     - E retimed on D(i+2) leaves 586 ps, so a sampler at its 500 ps limit
       misses by 104 ps at slow.
     - high
     - E on D(i+3), L and R on D3, with a resolve-plus-setup check per
       sampler clock.
     - Now: the sampler bench prints the D, E and L/R retiming margins at slow
       and slow -40 C, each held at 0 ps or more by a row of the project's
       configuration.
   * - N6
     - The timing budget had no L and R terms, and a linear sum needs 284 ps
       against 234.
     - medium
     - L and R terms added, random terms as a root sum of squares, dither cut
       to 2 codes: 222 ps.
     - Now: the model prints the timing and voltage budgets with every term
       and its source at every corner of the model bench.
   * - N7
     - The unit sizes were misquoted as 0.034 to 0.047 of full scale.
     - low
     - Corrected to 0.025 to 0.047 in phase_rotator.
     - Now: the rotator bench over codes 0 to 64 at slow and slow -40 C, in CI.
   * - N8
     - On 31 to 32 and 127 to 0 the sign can switch before the last unit
       leaves, and the clock glitches to the phase of code 33.
     - high
     - Entering a boundary code the unit moves first and the sign follows a
       word later.
     - Now: the logic bench case 'sign sequence' in both directions, and the
       rotator bench's word-rate steps of the transistor L rotator across code
       32 in both directions at slow and slow -40 C.

2. Third round: the clock path and its verification
---------------------------------------------------

A reading of the landed cells, benches, model and logic, after the logic had
trained the lane at every corner, found the faults below in the clock path and
in the way it is verified. Each was worked as a concrete case with short
one-core ngspice runs of single blocks at ss and -40 C, and the revised plan
had one more reviewer (A1 to A4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The converter decided on one leg against a small self-biased
       inverter's threshold (sigma 8.8 mV): about 26 ps of 3-sigma skew
       between two clocks at slow and 51 ps at slow -40 C, 9.8 ps more delay
       for 10 mV less swing at slow -40 C, 1.3 ns of recovery after a phase
       step.
     - high
     - Two resistor-loaded differential stages biased from vbn, then
       inverters, both polarities from the same crossing (failure notes 22
       and 23).
     - Now: the converter bench at every corner and slow -40 C, with rows on
       the delay change over 0.25 to 0.45 V of swing (5 ps) and the duty
       cycle (49 to 51 %), and its 40-instance offset sigma. Both rows miss
       at some corners after three recorded attempts and stand in
       signoff/pending.
   * - C2
     - Skews measured at 125 C were used at every corner, so the 15.2 ps
       timing margin at slow -40 C was most likely negative.
     - high
     - The model bench runs its own 40 mismatch samples of the clock stages at
       its corner and temperature.
     - Now: the model bench at every corner and slow -40 C, with the rows
       clock_d_skew (16 ps) and timing_margin (0 ps or more).
   * - C3
     - The rotator's PMOS sign switches clip the buffer's swing at ss -40 C
       (gate 12 % short, 57 ps late), and the DAC units run below saturation.
     - high
     - Not mended after three recorded attempts (failure note 25).
     - Now: the rotator bench prints the gate swing against the buffer's
       swing, its lag and the lowest unit drain at slow and slow -40 C.
       Open in signoff/pending.
   * - C4
     - The crossed corners skipped the clock path.
     - medium
     - The rotator bench and the model bench's clock-path runs at each
       crossing.
     - Run once at slow_cold_bcs, fast_hot_low, fast_wcs and slow_bcs with
       bench/crossed/clock_path.tcl, which runs the model bench's tree sweep
       and mismatch chains on clock_tree itself, and the rotator bench
       (doc/crossed_corners.rst). No clock stopped and no rotator reversed;
       the converter's duty cycle follows the passives' corner (failure note
       32), and the rows that miss at locked corners miss there too.
   * - M1
     - Benches shared the tree sweep through a cache under build/tree_sweeps,
       so a bench's CPU and time limit counted another's work, and a kit or
       ngspice update reused an old sweep.
     - medium
     - Every bench runs its own coarse sweep in its own folder; the cache,
       its lock and its key are gone.
     - Now: no bench reads a file outside its own folder but the netlists
       and bench sources.
   * - M2
     - The budget's sampler offset, sensitivity and aperture were fixed
       figures, so a slower latch moved no budget term.
     - medium
     - The model bench runs the sampler's resolve with 25 mV and 40 offset
       instances at its corner; the terms that stay allocations say so in
       the model's output.
     - Now: the model bench's budget output at every corner.
   * - M3
     - The midpoint term was a 16-code INL; a 10 ps bow repeating each
       quadrant gives a midpoint error of 19.8 ps with L and R 30 codes
       apart.
     - medium
     - The term is the midpoint error itself at the logic's last 256 D codes
       and offsets, with the L and R skews kept in it.
     - Now: a model test with that sine bow (19.81 ps).
   * - M4
     - A failing logic check passed CI unlisted, and the lane ran on a failed
       lock's codes.
     - medium
     - failed_cases printed and judged, misses listed, the lane stopped on a
       failed lock.
     - Open: comes with the logic repairs (signoff/pending, failed_cases).
   * - M5
     - No fault that CI ran reached the model, the tree or the rotator.
     - medium
     - The mixer-load and rotator-unit faults run in CI on the model and
       rotator benches.
     - Now: both [[fault]] entries run in CI, the mixer load on the model
       bench's cold D-offset row and the swapped unit on the rotator bench's
       reversals. In the CI run of b9c98fd all four faults were caught.
   * - A1
     - A one-rotator clock path does not see the tree's buffer load (0.65 V
       of swing against 0.41 V with four rotators at ss -40 C).
     - medium
     - The clock path is swept in the whole loaded tree, coarsely for the
       model and lane, every code of two quadrants for the rotator rows.
     - Now: the rotator bench prints the coarse sweep's interpolation error,
       held within 1 ps by rotator_interpolation and met at slow and slow
       -40 C (0.887 and 0.927 ps in signoff sim at 07fea41), once quadrant
       boundary codes were read a period later and every edge from both
       sides of its window's start (failure note 36).
   * - A2
     - The revised CPU budget did not close, and a boundary code needed ten
       periods because the idle pair floats.
     - medium
     - Samples on the clock stages, not the tree; none in the lane bench; a
       keeper on the idle pair.
     - Now: every bench prints its CPU seconds and the CI log ends with their
       sum. The keeper made the boundary worse and was dropped (failure note
       25); a code is read 1.5 ns after its change reaches the clocks and a
       boundary code a period later. The lane's settling, time step and
       the chains' length were cut instead (failure note 31); the model and
       rotator benches still take about 25 CPU minutes a corner against 10
       and 12 (signoff/pending, block_run_cpu).
   * - A3
     - One differential stage into an inverter cannot meet the converter's
       requirement (22 ps of delay change at ff -40 C, 1.8 % duty error).
     - high
     - Two stages, 1.4 mV sigma.
     - Now: the converter bench at every corner (see C1).
   * - A4
     - Ten samples cannot support a 3-sigma figure.
     - medium
     - 40 samples, and the budget takes each sigma at the upper end of its
       95 % interval (1.28 times the sample sigma).
     - Now: the model bench's budget output names the sample count and the
       factor.

3. Fourth round: the loops and the logic
----------------------------------------

A reading of the landed logic (rtl/, tb/) and runs of it on loop cases
outside its bench found the faults below. Each now has a case of the logic
bench (RTL in Icarus around the model), and each fault of the logic has a
case that failed on the logic before the fix, run once on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A frame time-out lost the whole group: with one bit's frame word
       wrong, training entered tracking not aligned, and rd_valid never rose.
     - high
     - Two more group words after the first frame word, the bits that miss
       it flagged, the rest released together, tracking only when aligned
       (failure note 39).
     - Now: logic case frame_lost (on the logic before the fix, 0 words read;
       now 2,003 words from the other 15 bits without an error).
   * - L2
     - Clearing etl_enable during a vote-offset window froze the DTL, since
       the window counted only while the ETL was active.
     - high
     - Clearing etl_enable sets b to 0 and ends the window (failure note
       44).
     - Now: logic case etl_off_tracking, with and without a force (before
       the fix, 13 of 16 bits held and D 10.9 codes off; now 0.26 codes).
   * - L3
     - The four-entry word FIFOs had no room after alignment: a FIFO that
       held for two words overflowed.
     - high
     - Eight entries, four-bit Gray pointers (failure note 40).
     - Now: logic case word_alignment_stall (before the fix, 12 bits read
       every word wrong; now 2,006 words without an error).
   * - L4
     - A flagged bit kept its loops running, and a flagged bit 0 moved the
       group clock.
     - high
     - Each bit's flag is synchronised into the bit and holds both loops
       (failure note 45).
     - Now: logic case closed_bit_zero (before the fix, bit 0's D, L and R
       kept moving after its flag; now they hold).
   * - L5
     - Three checks of the logic bench could not fail (wrap, lock,
       sparse_sides).
     - medium
     - Each check tests what its case names (failure note 42).
     - Now: each fails on its planted bug, tests/faults/bench_check_lock.patch,
       bench_check_wrap.patch and bench_check_sparse.patch, each a [[fault]]
       that CI runs on the one case (the old sparse check passed its patch,
       in a run by hand).
   * - L6
     - The loop delay was inferred from a correlation.
     - low
     - tb/loop_delay.py injects single votes into every bit of the whole
       group and counts words to the move of rot_d.
     - Now: the logic bench prints vote_to_rot_d_words from it (3 words on
       all 96 steps); bench_check_delay.patch, a step held one word more,
       gives 4 words and is a [[fault]] that CI runs.
   * - L7
     - The logic is larger than its flow budget.
     - medium
     - Section 5 of the plan names a shared once-a-window engine on the
       group clock if the flow needs a smaller logic; not built, since the
       flow is not built yet.
     - Now: the logic bench prints the Yosys cell and flip-flop counts of a
       generic synth of the whole group (tb/logic_size.py; Yosys's own gates,
       not kit cells).
   * - L8
     - The loops did not follow drift: b took up the drift of its window and
       saturated, the DTL could no longer step that way, and every bit was
       eventually flagged; a slow wander was followed worse than a D held
       still.
     - high
     - In tracking D also steps at the mean rate of its own moves, in words
       with a transition, and the DTL runs in a b window except back across
       the centring step (failure note 43).
     - Now: logic cases drift (before the fix, every bit flagged and
       414,879 words misread; now within 1.59 codes) and wander, which
       misses (1.09 codes rms against 1, failure note 46) and is a listed
       miss on signoff/pending.

4. Fifth round: the clock path before the layout
-------------------------------------------------

A reading of the landed rotator, converter, lane decks and logic, with DC
operating points of two buffers loading four rotators at code 16, found the
faults below in the clock path before the rotator was drawn. The logic's
findings of the same round, G1 to G4, follow in a second table; G5, the
logic's flow, is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The DAC's unit sources ran in triode (drains 0.128 to 0.140 V at
       slow -40 C against 0.157 V of saturation), made up by a width trim
       at typical that a drawn cell would fix in place.
     - high
     - The sign moved out of the gate path into each unit's current
       steering (pair switch, then sign switch, to four slice pairs),
       sources in exact proportion to their weights on their own bias,
       slices wider and 0.2 um long (failure note 49).
     - Now: rotator bench rows rotator_unit_margin and its cold row at
       slow and slow -40 C; the DAC bench's weights at every corner, with
       the rotator fault aimed at its reversal row.
   * - E2
     - Idle slice sources floated at 0.736 V on leakage, so a boundary
       code was read 1.5 ns after its change.
     - medium
     - A minimum PMOS clamp on every idle switch node, gated by that
       node's own control.
     - Now: a hand run of the whole tree stepping through codes 31, 32,
       33 and 63, 64, 65 (clock_tree.tcl's timing note); the rotator
       bench's step across code 32 at word rate.
   * - E3
     - The gate-path sign switches passed 0.887 of the buffer's swing at
       slow -40 C, 45 ps late, and no row judged it.
     - high
     - No switch stands in the gate path; the slices' gates are the
       rotator's inputs.
     - Now: rows rotator_gate_swing and rotator_gate_lag and their cold
       rows.
   * - E4
     - A larger gmin hid a start-up fault: all four strobe legs started
       low, so every pair and latch of the lane sat balanced at the
       operating point.
     - medium
     - The 180 and 270 degree legs start high, the converter outputs and
       latches get a .nodeset, and the lane decks use the default gmin.
     - Now: the lane's operating point at every corner in CI.
   * - E5
     - The converter bench set the swing through the mixer's tail, which
       moved the converter's input common mode by about 0.25 V.
     - medium
     - The swing is set by the strobe amplitude at the tree's common
       mode, held within 10 mV.
     - Now: the converter bench's delay change rows (missed, on
       signoff/pending).
   * - E6
     - The 3-sigma mismatch skew between D clocks is 39 to 76 ps against
       16 ps, and sizing cannot close it.
     - high
     - A duty-cycle correction loop in each converter, after the
       specification's parts; not built.
     - Now: the model's timing margin rows with the measured skews;
       clock_d_skew on signoff/pending.

The logic's findings of the round are given in the following table. Each
fault has a test or case that was run once on a copy of the logic before the
fix and failed there (failure note 60).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The mode was a decode of the binary state, synchronised by 15
       asynchronous bits, so the step from acquisition to search (001 to
       010) could pass through the reset code.
     - high
     - The sequencer registers the mode, in codes that move one wire on
       each forward step.
     - Now: tests/test_mode_register.py reads the sequencer in Yosys and
       requires a flip-flop on every wire of mode (a $pmux drove all three
       before the fix), and walks the sequencer through every state in
       Icarus, one wire a step.
   * - G2
     - A bit that missed the marker lost the group: the marker's time-out
       left the timer running into the frame wait, and every bit was
       flagged before the frame arrived.
     - high
     - The frame wait counts its own time-out.
     - Now: logic case marker_lost (before the fix, flags 0xffff and no
       word read; now bit 12 flagged and 2,003 words read from the other
       15 without an error).
   * - G3
     - b was set to 0 only at a full vote, so a window whose phase error
       moved gave b = 13 to 16, which bars the DTL that way.
     - high
     - b held within +-11. b is still 0 after a window whose votes all
       agree, which departs from the plan (section 5 below).
     - Now: logic cases drift_requirement and drift_asymmetric at one code
       per 100 words, which check the share of b windows at the limit.
       Both follow the steady drift (1.22 and 1.40 codes) and miss at the
       drift's turn (2.77 and 4.30 codes, 2.67 and 4.64 before the fix);
       drift_asymmetric also has b at its limit in 58 % of its windows.
       Listed misses on signoff/pending.
   * - G4
     - The drift rate was updated in every word but the coast steps only
       in words with a transition, so over data gaps the coast carried a
       share of the drift and the rate decayed.
     - high
     - The rate decays only in words with a transition, and the move that
       feeds it is registered from the step flags, so its adder has a
       whole word.
     - Now: logic case drift_idle, every other 8 words idle (before the
       fix, 15.68 codes behind in the steady drift and every word read
       wrong; now 1.35 codes in the steady drift, and a miss of 7.66 codes
       at the turn, a listed miss on signoff/pending).
   * - G6
     - e read on the falling edge, l and r against bit 0: samples 8 UI
       from their D bits; no bit locked.
     - high
     - Both read at the rising edge against bits 8 to 12.
     - Rows retimer_pairing, logic_input_*; fault read_edge (note 61).

5. Departures of the logic from the plan
----------------------------------------

The logic (rtl/) departs from the plan in the points below. They came out of the
logic bench's cases, and no second review has read them yet.

- The vote offset b is the mean vote over the 64 words with transitions that
  follow a centring step, after 8 blank words, not over a fixed 64-word window,
  so its division is a shift. The DTL keeps running in that window except back
  across the centring step. Any other b is held within +-11, but a window
  whose votes all agree gives b = 0, where the plan never sets b to 0 by its
  size: on a clean eye b = 11 from such a window held the DTL at 5/16 of a
  vote, and the drift case went from 1.59 to 5.43 codes (failure note 60).
- In tracking D also steps at the mean rate of its own moves over about 512
  words with a transition, in words with a transition, so a drift of the
  edges is followed without b taking it up (failure notes 43 and 59).
- The DTL filter runs at its tracking rate from the start of centring, because
  at the acquisition rate it random-walked through the flat vote region of the
  two-valued jitter case (a swing of 4 to 5 codes).
- In tracking a step takes four times the usual units and the accumulator leaks
  1/128 a word, rounded towards zero, because the error in b from a single window let the DTL walk D
  by 2.45 codes at slow in the asymmetric jitter case.
- A bit counts as centred once one window finds its midpoint within a code, or
  once its centring steps turn back.
- Before word alignment the FIFO reader drops a word whenever it holds two, and
  alignment gives the other bits two group words after the first frame word.
- The PRBS7 error count counts error words, 8 bits, saturating.
- One override code with a per-bit mask either forces D or sets the start code
  of training.
- Once an ETL side has moved in, it moves out only after four clean windows in
  a row, so it settles near a 0.5 % mismatch rate rather than the 2 % that one
  window of about 28 transitions gives, which on the long tail of asymmetric
  jitter lay about a code outside the eye. A side that reaches 16 codes
  without a mismatch counts as found.
- Centring averages R - L over about four windows and, below one code of
  midpoint error, integrates it, so that D alternates between the two codes
  about the midpoint with a mean that follows the fraction, where the plan's
  dead band of one code left up to half a code.
- The vote is taken on the rising edge of the word clock and the filter runs
  on the falling edge, selecting among next states worked out for the three
  votes, and each decoder selects among precomputed next states, so the loop
  delay stays at three words with only selects on the half-word paths.
