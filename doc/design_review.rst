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
     - Now: the lane's clock-path run prints the delay of every code at each
       corner. Later: the rotator bench over all 128 codes at slow and slow
       -40 C, and the model's centring cases at k = 8 and 24.
   * - R2
     - With fast edges the half-weight sum of D0 and D1 sits near zero for about
       300 ps, so E has no defined crossing.
     - high
     - Near-sine clocks through rotators and mixers, rail-to-rail edges only
       after cml_to_cmos.
     - Now: the E samplers run in the transistor lane and their early and late
       balance is printed. Later: a mixer bench printing the slope at the E
       crossing at slow.
   * - R3
     - A loop delay of 5 to 9 words makes the bang-bang loop hunt by up to
       +-10 codes against +-2 budgeted.
     - high
     - Loop logic of each bit on its own recovered clock, three words or less,
       and at most one step per eight words.
     - Later: the logic bench (clean eye, 2,000 words after lock, D within 4
       codes peak to peak, vote-to-rotator delay printed). Not built.
   * - R4
     - Midpoint and width computed on wrapped 7-bit codes wind up the bias.
     - high
     - L and R held as signed offsets from D.
     - Later: logic cases locked near codes 0 and 127. Not built.
   * - R5
     - Word assembly that follows the quadrant slips bits when D dithers across
       a quadrant boundary.
     - high
     - Fixed bit order, one word alignment per bit against the group PRBS7
       generator.
     - Now: the retimers keep one bit order whatever the code, and the lane
       aligns its words once. Later: logic cases with dither across codes 32
       and 0. Not built.
   * - R6
     - Signs registered one word late glitch the clock on downward quadrant
       crossings.
     - medium
     - A pair changes its sign only in a word where it carries no current.
     - Later: an RTL test stepping 35 to 28 and 2 to 125, and the transistor
       rotator stepped 33 to 31 at word rate. Not built.
   * - R7
     - One-UI retiming hops fail with the kit's flip-flops at slow (690 ps
       needed against 390.6 ps).
     - high
     - Phase i captured on phase i+2, hops of 2 UI or more.
     - Now: data_retimer and edge_retimer in the transistor lane at every
       corner. Later: a StrongARM plus retimer bench at +-25 mV.
   * - R8
     - Run open loop on model codes, the lane samples late by the clock path
       after the rotator (about 100 ps at slow).
     - high
     - The codes are chosen from the delay of the whole loaded clock path to
       the sampler's decision instant, for every code.
     - Now: the lane script runs the whole clock tree of the lane over all 128
       codes at each corner, adds the sampler's decision instant from its own
       run and prints the E balance and d0_offset_codes of the lane. Later:
       the model takes the same runs.
   * - R9
     - Unequal clock loads skew D0 against L and R by about 8 ps.
     - medium
     - Every rotator drives four mixer input pairs (replica mixers on L and R),
       every converter output drives one sampler and one clock buffer.
     - Now: the loads are in the clock tree, and its run at every corner
       prints the largest L-to-D and R-to-L skew at equal codes
       (skew_l_to_d_ps, skew_r_to_l_ps). No limit gates them yet; the 3 ps
       target of the plan is listed as open in signoff/pending.
   * - R10
     - Mismatch skews between phases were not budgeted.
     - medium
     - Clock input pairs sized for 3 mV sigma or less, and a +-16 ps line in the
       timing budget.
     - Later: a fixed-seed 40-sample mismatch run of the clock path at slow.
       Not built.
   * - S1
     - With constant read data the ETL bias is still subtracted every word, so
       D walks one code per eight words off the eye while L and R see no
       mismatches.
     - high
     - The bias is applied only in words with transitions, and D, the ETL and
       the bias integrator hold in windows with too few transitions.
     - Later: a constant-data case in the logic bench. Not built; the rule is
       part of the logic's description in signoff/pending.
   * - S2
     - With two-valued jitter (7/8 of edges on time, 1/8 late by 78 ps) the
       bias and D form two undamped integrators, and D swings about 3 codes
       each way.
     - high
     - The midpoint error steps the D code directly, once per window, and no
       slow vote average opposes it.
     - Later: a two-valued jitter case in the logic bench. Not built; the rule
       is part of the logic's description in signoff/pending.
