.. ===========================================================================
.. failures.rst : design failures met on the way in, with cause and fix
.. ===========================================================================

Design failures
===============

Each note gives what failed, its cause and its fix. The runs named are those of
the lane script (bench/lane.tcl) on the schematic netlists at the typical corner.

1. Clock codes chosen on an unloaded strobe buffer
--------------------------------------------------

The first clock-path run held one rotator on the two CML strobe buffers. The D,
L and R codes it chose put every sampling clock of a 110-bit lane 110 to 130 ps
later than predicted, so the D clock sat well right of the eye centre, every E
vote was late and R mismatched D0 in every held cycle. The cause is the buffer
load: in the lane the buffers drive four rotators, and their near-sine outputs
move by that much under four times the gate load. The clock-path run now
simulates the lane's whole clock tree (cells/clock_tree), with all four
rotators, eight mixers, six converters and ten sampler clocks, and steps DTL
core 1, L and R through the codes at once.

2. A net named vdd read as 0 V at the clock tree's port
-------------------------------------------------------

A block deck that named its supply node vdd, while the corner header sets the
parameter vdd, passed that node to the clock tree's vdd port, and every node of
the tree sat at 0 V in the operating point. The same deck with the supply node
renamed ran correctly. The lane top, whose own supply net was also named vdd,
did the same to its clock tree once the tree became a level of its own: a
whole 330-bit CI run at four corners had no clocks, and the measurement failed
on a flat ck320. The block decks of the lane script now name their supply node
vsup, and the lane top's supply ports are vdd_rx and vss_rx, the names of the
bench environment. An operating point of the lane deck showed the clock tree
biased again (p0 at 0.91 V, vbn at 0.42 V).

3. Standard-cell instances named U
----------------------------------

ngspice reads a subcircuit call only from an element name that starts with X,
so kit cells placed as U... in a cell list failed with an unknown model. The
schematic assembler (cells/assemble.tcl) now stops on any instance of a kit
cell or project cell whose name does not start with X.

4. Channel check passed a missing figure
----------------------------------------

bench/channel_check.py compared each |S21| with its target by an absolute
difference, which is false for NaN, so a transient run whose source never fired
printed nan and passed. Its judge now fails a figure that is not a number, and
tests/test_channel_check.py holds the case.

5. Lane run time
----------------

With a 10 ps step limit the whole transistor lane (about 2,800 MOS devices)
took about 20 CPU seconds a nanosecond, so the 130 ns of a 330-bit run needed
close to 45 CPU minutes. Device evaluation is three quarters of that time. The
lane and clock-tree runs now limit the step to 20 ps, which took a third off
the run time; the time step is still set by the truncation error at every edge.

6. Singular matrix in the lane's operating point under KLU
----------------------------------------------------------

With `.option klu` the first 60-bit lane segment at typical stopped the bench on
"singular matrix: check node xlane.xrt_d.x3.clkneg". The cause is the clock
converters: cml_to_cmos is AC coupled, so in the operating point every
self-biased stage sits at its trip point and the kit flip-flops behind it see
a mid-rail clock, which leaves their inner clock nodes without a defined state.
ngspice then completes the operating point by dynamic gmin stepping, and the
transient that follows is unaffected. The log check (bench/spice.tcl) now
accepts a singular-matrix warning only where gmin stepping completed after it,
and every other error, a failed transient and a time step too small still fail
the bench.

7. Clock edges read too soon after a code change
------------------------------------------------

The first clock sweep held each code for one period and 60 ps and read every
sampler clock's first rising edge from 400 ps after the change. At typical the
D0 column then stepped by 23 ps at some codes and by -10 ps at others: an edge
read within 0.9 ns of its change sat up to 12 ps early, one read later did not.
The cause is the AC-coupled converter, whose self-bias takes about 1.1 ns to
follow a step of its input phase. That sweep then read each edge from 1.15 ns
after the change and held every code for one and a half periods, which cost half
as much time again; notes 12 and 14 say what replaced it.

8. A floating reference node under KLU
--------------------------------------

In block decks without bias_gen, the node iref hangs on the reference current
source alone. Under KLU the pulse runs found a wrong operating point there
(VREF at 0 V) and stopped on "Timestep too small" at a pad clamp. A 10 kohm
resistor now holds iref in those decks, the lane's data-arrival deck among them.
The pulse runs (bench/pulses.tcl) do not use KLU: with the victim held high it
took 14 Newton iterations a time point against about 4 on the default solver,
for waveforms equal within 0.1 mV.

9. Aggressor copies of a quiet victim
-------------------------------------

The 13 aggressors copy the victim driver's own supply current, so a run with
the victim held at one level has no aggressors at all, and its supply bounce
reads low. The pulse runs add a replica of the victim's driver, line and loads
on an ideal supply, send it the victim's PRBS7 and feed its currents to the
aggressor copies.

10. Logic under Icarus and at slow
----------------------------------

An expression in a port connection (the ETL enable) evaluated to X and then 0
in Icarus, so the ETL never ran; it is now a named signal. A size cast
`7'(ptr + 1)` is evaluated at 7 bits, so the Gray write pointer of the word
FIFO went wrong at 7 to 0; a 3-bit next-pointer signal replaces it. The FIFO
read words 4 words early after reset, because the rotation added a word of
latency and the reset release order left the fills at 4; the reader now drops a
word whenever it sees two before alignment. In the two-valued jitter case the
fast filter random-walked through the flat vote region during centring, a swing
of 4 to 5 codes; the filter runs at its tracking rate from centring on. In a
first timing estimate the filter and the decoder formed one 12.9 ns path at slow
against the 6.25 ns word; the filter now runs on the falling word-clock edge and
the decoder selects among precomputed next states.

11. Sampler bench
-----------------

The offset read against the bench's vdd/2 moved by 1 mV between runs, because
kickback raises VREF by about 1.5 mV over the first cycles; it is now read as
v(in) - v(ref) just before the clock edge. The setup search stopped its trials
before the flip-flop output was checked, which voided 3 of 40 mismatch samples;
the stop time now comes from the measured retimer edge of the first run.

12. Settled clock edges over codes
----------------------------------

A sweep that read every edge one period after its code change was off by up
to 4.7 ps, alternating in sign from code to code, and codes at a quadrant
boundary were off by 5 to 27 ps. Two causes add up: the converters' self-bias
recovers over about 1.3 ns, and at a boundary the idle pair's source nodes
float and recharge over about 10 periods. The rotator bench's sweep
(bench/clock_tree.tcl) therefore holds boundary codes for 10 periods and takes
out the converters' residual with a gain calibrated where one pass ends on the
next pass's held code. Calibrating at code 0 failed, because the step into it
is only 2.4 ps, so passes start in mid-quadrant. The lane's own sweep first had
none of this; the model and lane benches now read the same settled sweep as the
rotator bench (note 14).

13. E clocks late at the slow corner
------------------------------------

The E clocks sit 15 to 26 ps late at slow and 67 to 82 ps late at slow -40 C
against the middle of their D pair, and 48 ps early at fast. The AC-coupled
converter's delay depends on its input amplitude (355 to 420 ps at slow -40 C
as the input falls from 0.227 to 0.15 V), the E mixer's output is 0.75 to 0.9
of the D mixer's, and the E mixer adds about 15 ps of its own. A replica-biased
converter changed nothing, and four trial circuits (a CML preamplifier in the
converter, degenerated mixers, E mixers at a larger tail, equal mixer
amplitudes) each left 20 to 49 ps at some corner. The circuit is not mended;
the model takes every sampler's own edge from the sweep.

14. Three sweeps of the same tree in one CI run
-----------------------------------------------

The model, lane and rotator benches each swept the loaded clock tree over all
codes at their corners, nine sweeps of 28 to 42 CPU minutes in one CI run, which
took 63 minutes against 60. The lane's faster sweep also read quadrant-boundary
codes up to 27 ps off (note 12). Benches now read one settled sweep a corner
(bench/tree_sweep.tcl): its decks include only files of their own folder, named by
a hash of the decks and of every file that they read, and the first bench at a
corner runs it under a lock while the others wait and read it. A changed cell,
corner or bench script gives a new folder, so no bench reads a sweep of other
netlists. The sweep runs in four passes side by side, so that its wall time does
not lengthen the lane that waits for it. Its first four passes started in
mid-quadrant, as note 12 asks, and at slow the calibration met a step of 2.8 ps
into code 80 on E2: the E clocks' quadrants begin half a quadrant after D's, so
a D mid-quadrant code is an E boundary. Passes now start at codes 8, 40, 72 and
104, a quarter into a quadrant of both.

That shared sweep was later removed, because benches must share no results
and its cache outlived the run and was not keyed on the kit's models or
ngspice. Each bench now runs its own coarse sweep (note 26).

15. Codes held for one and a half periods
-----------------------------------------

A sweep that held most codes for one and a half periods, a fifth less than two,
read every clock at one of two delays after its change and took out the
converters' recovery with a gain for each half of the period. At slow its edges
differed from the two-period sweep's by up to 5 ps, alternating from code to
code, and its two calibrations of one gain differed by 0.33, against 0.16 for
the two-period sweep: at a delay of 1 ns the recovery is not one gain times the
step. The sweep holds codes for two periods again.

16. Bits flagged in the search
------------------------------

At slow (bits 1 and 3) and at fast (all 16 bits) one side of the eye-tracking
loop reached 16 codes without a mismatch and never counted as found, so the
search timed out; flagged bits are left out of word alignment, which gave the
wrong read words. The E clocks sit 15 to 72 ps off the middle of their D pair,
which puts D 2 to 6 codes off centre at the DTL's lock point against an eye of
30 to 31 codes, so the far edge lies beyond 16 codes. A side that stays clean at
16 codes now counts as found, and centring brings it in.

17. Eye edges at a 2 % mismatch rate
------------------------------------

One clean window of about 28 scored transitions left a side about a code into
the late tail of the asymmetric jitter. A side that has moved in now moves out
only after four clean windows in a row. The first 8 words of each window are
not scored, because they charged a side that had just moved out with mismatches
from the code it left.

18. Centring dead band
----------------------

D stepped only at a whole code of midpoint error, and the offsets' dither
stepped it back and forth. The midpoint error is now averaged over about four
windows and, below one code, integrated, so that D alternates between two codes
with a mean that follows the fraction.

19. Centring error from rotator INL
-----------------------------------

The eye-tracking loop centres D on the code midpoint of L and R. The lane's
first clock sweep read codes 5 to 27 ps off, and at fast and slow -40 C the
settled sweep shows a real bow across each quadrant, with steps of 9 to 15 ps
at fast and from 17 down to 7 ps at slow -40 C. Both move D off the time
midpoint, the bow by 21 to 27 ps. It is not mended: the bow repeats every
quadrant as the data edges repeat every UI, so the loops cannot see it. On
copies of the corner folders with the clock paths made linear, keeping every
column's offset, the logic centred within 1.0 to 1.75 codes at all four
corners over four seeds.

20. E clocks off the middle of their D pair
-------------------------------------------

The settled tree sweep put the E clocks 20 to 23 ps late against the middle of
their D pair at slow, 68 to 70 ps late at slow -40 C and 36 to 38 ps early at
fast, and the lane's E votes were all late at slow (edge_balance). Runs of the
whole tree (schematic) held at codes 0 and 16, outside the benches, traced it:
the E mixers' differential outputs cross within 21 ps of the middle of the D
mixers' crossings, but the self-biased converters take 40 to 370 ps over
the corners to turn a crossing into an edge, and that delay grows as the
input's swing falls. An E mixer's two pairs are driven a quadrant apart, so
each is fully switched for most of the time around E's crossing; with equal
tails E's swing was 0.72 to 0.92 of D's, and E came out 47 ps early (fast) to
75 ps late (slow -40 C) at code 0.

Tried and dropped: a replica-biased converter, which put its threshold on the
input's mean (every E then 23 to 86 ps late); degenerated, linear mixers with
a sqrt(2) gain for E (E within 13 ps at every corner, but the rotator's swing
change across a quadrant then reaches the converters, and the mid-quadrant
delay at slow -40 C grew from 30 to 41 ps, which would cost the cold rotator
rows about 0.7 ps of worst-window mean step against 0.5 ps of margin); a CML
pre-amplifier in the converter (no shorter delay); a 200 kohm bias resistor in
the converter (longer delay).

Fix: E mixers are their own cell, edge_mixer, with tails 1.41 times a D
mixer's and the same input pairs, so every rotator keeps one load. In the same
runs E then sat 7 and -7 ps off the middle at typical, 10 and 7 ps at slow, 27
and 12 ps at slow -40 C and -20 and -20 ps at fast (codes 0 and 16), and the
D clock's mid-quadrant delay moved by 1.3 ps or less.

In the lane bench's runs of this fix (signoff sim, schematic) the tree sweep
put the E clocks a mean of +4 to +7 ps off the middle of their D pair at slow,
+18 ps at slow -40 C and -17 to -21 ps at fast; the lane's E votes balanced to
0.82 codes at slow (2.35 before), 1.78 at slow -40 C and 0.29 at fast, and the
model's centring went from 1.43 to 1.31 codes at slow and from 2.18 to 1.64 at
fast, with no change but the E mixers.

21. The bow is the rotator's own
--------------------------------

The buffers' third harmonic (5 to 7 %) was the suspected cause of the bow of
failure note 19 at fast. Runs of the whole tree (schematic) held at codes 0,
8, 24 and 32 at fast, outside the benches, with the two cml_buffers replaced
by ideal sine sources behind 300 ohm, put D0 18 ps early at code 8 and 8 ps
late at code 24 against the line through codes 0 and 32, where the buffers
give 13 ps early and 9 ps late. A rotator alone on ideal sines bows the same
way at typical and fast (8 and 12 ps early at code 8, 16 and 23 ps late at
code 20). The bow comes from the rotator, not from the harmonic, and a
smaller harmonic does not mend it. Its size and shape change between the
corners (about 3 ps at typical and slow, 12 ps at fast, a single hump of
30 ps at slow -40 C), so no one trim of the unit sizes flattens it at every
corner. It is not mended.

22. A single-ended converter decides on its own threshold
---------------------------------------------------------

The first converter AC-coupled each leg into a self-biased 1.5/0.13 um
inverter and decided on that inverter's threshold. Its threshold sigma of
8.8 mV gave about 26 ps of 3-sigma skew between two clocks at slow and about
51 ps at slow -40 C, its delay grew by 9.8 ps for 10 mV less swing at slow
-40 C, and its self-bias recovered over 1.3 ns after a phase step. The
converter is now two resistor-loaded NMOS differential stages biased from
vbn, then two inverters on each polarity, so both outputs come from the
crossing of the input pair. The input pair (40/0.6 um, eight fingers) is
sized for the offset and presents about 190 fF at each input.

23. Converter common mode against the inverter threshold
--------------------------------------------------------

With plain rppd loads on the second stage, its output common mode is vdd less
the load drop, which moves by about 0.1 V against the first inverter's
threshold over the resistor corners and supply. The converter bench gave a
duty cycle of 45.4 % at slow and 53.4 % at fast and a delay change of 22.7 ps
over 0.25 to 0.45 V of swing at slow. Tried and dropped on the way: a
mirror-loaded second stage per polarity (its PMOS diode put the pair in
triode, 510 ps of delay), PMOS loads with their gates at the common mode (a
5 ns common-mode settling), a replica loop holding the common mode at an
inverter threshold (0.7 to 4.3 ns of settling, still 45 to 47 % duty from the
common-mode dip at each crossing), a cascode over the input pair, a capacitor
on the second tail, a weak latch across the inverter outputs (hysteresis),
and a complementary self-biased stage per polarity in place of the first
inverter (56 to 68 % duty, 2.4 ns of settling at slow -40 C). The second
stage now takes part of its tail from an rppd across its source, so the load
drop cancels the resistor corner, and each load has an rhigh part, whose
temperature coefficient holds the drop over temperature. The three recorded
attempts of that design, each run on the converter bench at all four
corners, are listed below (delay change in ps, duty in %).

.. list-table::
   :header-rows: 1

   * - Attempt
     - typical
     - slow
     - fast
     - slow -40 C
   * - complementary self-biased stage
     - 11.36, 56.34
     - 18.41, 58.23
     - 8.72, 53.99
     - 9.25, 68.16
   * - tail share, rhigh loads, rppd 11.8 um
     - 5.59, 48.05
     - 19.19, 47.62
     - 3.77, 48.69
     - 3.61, 47.13
   * - tail share, rhigh loads, rppd 11.4 um (kept)
     - 5.34, 49.12
     - 17.59, 48.93
     - 3.44, 50.73
     - 3.71, 48.13

The kept design settles within 0.45 ns of a 4-code phase step at every corner
and has an input-referred offset sigma of 1.40 to 2.17 mV over 40 instances,
against 1.4 mV. Its duty spread over the corners is 2.6 points, more than the
window of 2, so no shift of its centre meets both ends. The delay change at
slow comes between 0.23 and 0.31 V of swing, where the second stage does not
limit and each inverter adds about 7 ps. Both rows stay open (signoff/pending).

24. Mixer output pole after the converter
-----------------------------------------

The mixers' 0.1 pF output capacitors set a pole near 1.5 GHz with the old
converter's 38 fF coupling capacitor as the only other load. The new
converter's input alone is larger than that total, so the capacitors were
removed, and the pole is now the load resistors with the converter input, about
0.65 times the old pole. The mixer output stays near sine (differential 20 to
80 % rise of 271 to 310 ps at slow in hand runs of the converter bench's
chain).

25. Rotator headroom at 1.14 V
------------------------------

The rotator's sign switches are PMOS pass devices between the strobe buffers
and the pair gates. At ss and 1.14 V, where the buffers' output common mode is
0.82 V at -40 C, they measure 0.82 kohm at 0.8 V and 10 kohm at 0.6 V. In the
whole loaded tree at codes 16 to 33 the L rotator's gate swing was 0.873 to
0.889 of the buffer swing at slow -40 C and 0.939 to 0.948 at slow, 40 to
52 ps late, and the lowest unit source drain was 0.113 V and 0.130 V against
a saturation voltage (the device's operating-point vdss) of 0.157 V and
0.253 V, so the units run 0.04 V and 0.12 V inside triode where the plan asks
for 0.1 V outside it. The units need about 0.35 V of drain at slow, which
needs a gate common mode near 1.08 V with the slices as they are, and the
gate swing of 0.2 V then reaches 1.3 V. Three changes were tried in hand runs
of the whole tree and dropped, so the circuit is as before.

- AC-coupled inputs with the gates biased near vdd and the signs switched by
  PMOS devices in the slices' drains passed the swing (ratio 0.956 to 0.972,
  lag 0.3 ps) and gave the units 0.13 V of margin at slow -40 C, but only
  0.06 V at slow, and the switches, whose gate drive is the output voltage,
  cut the rotator's output swing by 27 to 45 %.
- AC-coupled inputs with 8 um PMOS sign switches behind the coupling gave the
  units 0.21 and 0.125 V of margin, but the ratio stayed at 0.93 to 0.95 with
  17 to 26 ps of lag, and a sign change shares the gate node's charge with the
  other coupling capacitor, which the 350 kohm bias holds for about 0.5 us:
  the step from 31 to 32 grew to 22 ps at slow -40 C and 31 ps at slow.
- Keepers on the idle pair's common source (64 devices) made the boundary
  worse (code 32's first crossing 3.5 ps off its settled value against 2.6,
  the step 31 to 32 13.6 ps against 9.9).

AC-coupled gates also showed that the bench's strobe legs all rest at their
low level in the operating point, which starves the buffers' tails and puts
their outputs 0.1 V high until the coupling recovers (about 100 ns). At the
rotator's own output a boundary code settles by its second crossing (2.6 ns),
and the bow across a quadrant there is small (-10.4 ps at slow, +4.8 ps at
slow -40 C, worst 16-code window INL 6.0 and 4.0 ps in a sweep of codes 0 to
40). The 30 ps hump of note 21 was read at the converter outputs, and the
rotator's output swing changes by about 40 % across a quadrant, so most of it
likely formed in the first-cut converter, whose delay moved 9.8 ps for 10 mV
of swing.

26. A code does not settle within a period
------------------------------------------

The coarse sweep was meant to read each code one period after it is set, once
the converter settled within 0.5 ns and the idle pair had a keeper. A run of
the whole tree at typical with the two-stage converter, reading every edge
after steps through codes 16, 20, 31, 32, 33 and 64, showed D0 still 3.5 ps
off 1.4 ns after a four-code step and 0.2 ps off after 2.2 ns, a time constant
of about 0.45 ns, most of it in the clock mixers. Read 0.4 ns after the change
reached the clocks, the model bench at typical gave 50 ps between swept and
held readings and a timing margin of -242 ps. The sweep reads each code 1.5 ns
after its change reaches the clocks, about two periods a code, and the model
bench's tree sweep costs 613 CPU s at typical. With 0.9 ns, after the mixers
lost their output capacitors, the swept and held readings of the pass
boundary still differed by 35.5 ps (4.9 ps with 1.5 ns), so 1.5 ns stays. The
rotator bench's interpolation error, 6.26 ps at slow and 7.01 ps at slow
-40 C against 1 ps, comes from boundary codes that still settle slowly.

27. Operating points of the mismatch decks
------------------------------------------

Twenty chains of the clock path under mismatch found no operating point
(gmin and source stepping both failed), so every node starts at the nominal
operating point of one chain through .ic and is released. With the two-stage
converter the run then stopped at once ("KLU mode cannot create a new
element", reported as out of memory), because KLU builds no matrix entry that
an .ic can hold at the node between a converter load's rppd and its rhigh.
Nodes that touch only the kit's resistors now start free. The tree decks
likewise found no operating point at slow -40 C with code 0 once the
converters were DC-coupled, and now start the converter outputs on one side.

28. Clock skews of the D chain
------------------------------

The model bench's 40 mismatch instances of the D chain (rotator core, mixers,
converter) at typical gave a sigma of 7.45 ps for D0's edge and 12.99 ps for D2
against D0, so a 3-sigma D skew of 50.1 ps at the upper end of its interval
against 16 ps. D0 and D2 are the two crossings of one differential clock, so
an offset anywhere in the chain moves them in opposite directions, and the
spread of D2 against D0 is twice the chain's offset over its slope. The
rotator's slices (0.3 to 0.56 um wide, 0.3 um long) are the likely main part,
since the plan sizes the rotator's pairs for 2.5 mV and these are several
times that. The circuit is not mended; the clock_d_skew rows stay open.

29. A tap buffer that drove the sampler clock
---------------------------------------------

In the model bench's mismatch decks each converter output fed a kit buffer in
the order (input, output), while sg13g2_buf_2 takes (X, A), so the buffer drove
the sampler clock from a floating 15 fF node. The clock then fought the
buffer, and at slow -40 C the chains never toggled once their operating point
was held through .ic (the output stuck below 0.36 V). A bisection of the .ic
lines of one chain found the buffer's output node. The buffer now reads the
clock. The 3-sigma D skew at typical went from 50.1 to 48.5 ps with it, so it
is not the cause of the large skew (note 28).

30. Two checks that failed sound runs
-------------------------------------

The CI run of b9c98fd ended SIGNOFF FAIL at fast on two checks of bench code.
The mismatch decks failed whenever two of their 20 chains shared an edge to
0.01 ps, which happens by chance in about one deck in seven at a 7 ps sigma,
so the model bench at fast stopped with no figure. A deck now fails only when
half its edges or fewer are distinct, as identical chains would give one.
The lane at fast found its operating point only through ngspice's transient
op, after gmin and source stepping failed with singular-matrix warnings at a
retimer flip-flop's clock node and a strobe buffer's gate node. Its two
segments then ran through (0 errors in 256 bits, read by hand from their
waveforms), but the log check took any singular-matrix warning with no
completed gmin stepping after it as a failure. The check now accepts warnings
that come before any note that completed the operating point.

31. CI over its hour
--------------------

The CI run of 870cf2b took 3,761 s on 8 cores, over the hour that the project
holds CI to, and its bench runs keep all 8 cores busy from the start, so CPU
seconds set its time. The four faults ran after the benches for about
11 minutes, held by the rotator bench's sweep passes of 33 codes. Hand runs
tried four savings. A 40 ps step limit in the tree sweep moved clock edges by
up to 4.5 ps (median 1.1 ps) and in the mismatch chains raised both sigmas by
5 %, so both keep 20 ps. The lane's step is set by truncation error (a 40 ps
limit took only 7 % off its time points), and trtol 28 took 17 % off them and
moved its edges by 1.6 ps at most, so the lane now runs at trtol 28. The
mismatch chains drifted by 0.2 ps between their second and third periods at
typical and slow -40 C and gave sigmas within 0.5 % of the four-period runs,
so they now run three periods. The aggressor copies now sit at even shifts of
2 to 26 UI, so the lane reads its words from 30 UI instead of 48 and each
segment is 166 bits instead of 184. Copies of the neighbours' currents as well,
which would have reached back only 10 UI, left the whole lane with no
operating point (gmin stepping, source stepping and the transient op all
failed, at typical), so only the victim's current is copied. The rotator bench
sweeps in four passes, so that its fault run ends sooner.

32. Converter duty cycle at the crossed corners
-----------------------------------------------

At the crossed corners the converter's duty cycle followed the passives'
corner: 56.5 % at slow_cold_bcs, 53.9 % at fast_hot_low and 58.8 % at
slow_bcs in the converter bench, and 38 to 41 % for every tree clock at
fast_wcs (doc/crossed_corners.rst). The converter bench alone gives the same
figures, so the converter sets them. The likely cause is the second stage's
resistor loads and tail share, which move its output common mode against the
output inverter's threshold when the resistors and the transistors sit at
opposite corners; this was inferred from those runs, and the resistor was not
isolated. It is not mended.

33. A log note read in one case only
------------------------------------

The log check looked for "source stepping completed" in lower case, while
ngspice writes "Source stepping completed", so the rotator bench's step run at
fast_wcs, whose operating point came from source stepping, failed as a
singular matrix. The check now reads the note in any case, with a test. The
fault could only fail a sound run, never pass a broken one.

34. Helper scripts that outlived a failed bench
-----------------------------------------------

A script still starting can launch an ngspice run between the listing of the
processes and the signal that ends them, and that run then outlives the
bench. A drill with a stand-in ngspice left two such runs. The clock-path
bench of the crossed corners and the lane script now stop every process they
find until no new one appears, and only then end them.

35. The converter bench's swing range at fast_wcs
-------------------------------------------------

At fast_wcs the mixer that drives the converter bench gives 0.264 V at its
lowest tail setting, so the sweep never reaches 0.25 V and the bench stops
without figures there. It is not mended.

36. Boundary codes and edge reads of the clock-tree sweep
---------------------------------------------------------

The rotator bench's coarse-sweep interpolation missed its own full sweep by
4.50 ps at slow (E0, code 62) and 5.55 ps at slow -40 C (D0, code 7) against
1 ps, and the model bench at slow read its pass boundary code 64 15.7 ps apart
swept and held. The error had three parts, found from the rotator bench's raw
edges at both corners and from hand runs of the whole tree at slow
(schematic), one with codes 56 to 66 held 6 ns each and every edge read.

- A quadrant boundary code settles slowly. After the step from 63 to 64 the
  D2 edge was still 10.4 ps off 1.7 ns after the change, and every edge was
  within 0.6 ps after 3.1 ns, where a one-code step elsewhere was within
  0.2 ps by 1.5 ns. The bench read code 64 between 1.7 and 3.1 ns after its
  change, up to 16.6 ps off (E0), and the cubic of quadrant 1 through it
  missed codes 61 and 62 by 4.4 and 4.5 ps.
- Settled, the boundary code sits off both quadrants' curves. The step into
  code 64 was 5.7 to 7.3 ps on the D1, D3 and E clocks and 9.7 ps on D0 and
  D2, against 10.0 to 12.5 ps for the steps before it and 12.4 to 14.8 ps
  after it, so a cubic through codes 56, 60, 63 and 64 missed code 57 by up
  to 2.8 ps where a curve through the inner codes missed by 0.5.
- ngspice's WHEN measure returned a crossing that came within about 25 ps
  after its FROM up to 3.8 ps early at slow and 6 ps early at slow -40 C. One
  run read the E1 edge of code 28 at 13,163.1 ps with FROM 14.4 ps before it
  and at 13,166.9 ps with FROM at the code change. A clock's read edge drifts
  through its read window from code to code, so every 35 codes or so it lands
  just after the window's start, and that code reads early. This alone made
  3.3 ps at slow (E1, code 27) and the whole 5.55 ps at slow -40 C.

Three changes were made and kept. Each quadrant is interpolated through its
inner codes only, and the boundary code keeps its own reading (tests in
tests/test_clock_edges.py). A boundary code is read a period later than the
others. Each edge is read from 100 ps before and 100 ps after its window's
start, and the first of the two inside the window is taken (tests in
tests/test_tree_sweep.py). The figures below are from the rotator bench at
slow and slow -40 C (signoff sim, schematic). The rows for the interpolation
alone and for the schedule and read alone were computed from the raw edges
of the runs before and after, with the other interpolation.

.. list-table::
   :header-rows: 1

   * - Sweep
     - interp_error_ps, slow
     - interp_error_ps, slow -40 C
     - sweep_settle_ps, slow / slow -40 C
     - CPU s, slow / slow -40 C
   * - before (870cf2b)
     - 4.504 (E0, 62)
     - 5.553 (D0, 7)
     - 13.32 / 9.10
     - 1,371.1 / 1,533.5
   * - interpolation through inner codes only
     - 3.311 (E1, 27)
     - 5.553 (D0, 7)
     - 13.32 / 9.10
     - no run
   * - boundary read a period later, lead reads
     - 2.304 (D1, 30)
     - 3.252 (D1, 30)
     - 0.82 / 0.48
     - no run of its own
   * - all three (kept)
     - 0.856 (D3, 11)
     - 1.042 (D1, 30)
     - 0.82 / 0.48
     - 1,405.6 / 1,478.5

The later boundary read adds a period to each swept boundary code: about 1.6 %
of the rotator bench's sweep and 4.5 % of the model and lane benches' tree
sweep (about 40 CPU s of 796 to 864 at a corner). The lead reads cost no
simulated time. The 1.042 ps at slow -40 C is at the scatter of single
readings: D1's steps over codes 26 to 31 there read 10.2, 11.1, 9.7, 10.0,
9.2 and 11.0 ps, and one settled code read twice in separate runs differed by
up to 0.17 ps. The row stays open by 0.04 ps.

With the three changes the model bench at slow (signoff sim, schematic) read
its pass boundary 0.61 ps apart swept and held, against 15.7 ps in the CI run
of b9c98fd. Its tree sweep took 836.8 CPU s (796 to 864 in that CI run), the
whole bench 1,545.1, and it gave a centre error of 1.508 codes, mean offsets
of 4.41 ps for D1 to D3 and 3.57 ps for E, and a timing margin of 46.9 ps
(17.3 ps in the CI run of b9c98fd, with other changes between the two runs,
so not all of that difference is the sweep's). The lane bench at slow with
the changes chose the same codes as that CI run (D 16, L 2, R 30), and its D0
offset from the E votes stayed at 2.389 codes (edge_balance, against 2), with
0 errors in 272 bits, 0.882 UI of eye and 2,673.4 CPU s. The unsettled
boundary codes of the model's sweep therefore do not make the lane's edge
balance at slow, which stays open.

37. Mismatch skew of the D chain by stage
-----------------------------------------

The 3-sigma skew between two D clocks stays far above its 16 ps. It needs a
sample sigma of at most 4.2 ps for D2 against D0 and at most 2.9 ps for D0
alone, because the model multiplies each by 1.28 and 3 (and D0 against D1 by
the square root of 2). Hand runs of the model bench's 40 D chains
(bench/clock_samples.tcl on its own, seeds 11 and 12, code 16, schematic)
gave 7.55 ps and 12.59 ps at typical and 8.63 ps and 14.18 ps at slow -40 C,
that is 48.5 and 54.7 ps.

Each stage was then sampled alone in a deck of 20 chains at typical, in which
every device outside the named cells carries the kit's instance parameter
mm_ok=0 and so draws no mismatch. The table below gives the sigmas in ps,
with the spread of the mean of D0 and D2 as the part that moves both edges.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - D0
     - D2
     - D2 against D0
     - mean of D0 and D2
   * - phase_rotator
     - 3.90
     - 4.03
     - 7.83
     - 0.66
   * - clock_mixer and edge_mixer
     - 1.88
     - 1.99
     - 3.85
     - 0.23
   * - cml_to_cmos, its two stages
     - 1.74
     - 3.28
     - 3.90
     - 1.75
   * - cml_to_cmos, its kit inverters
     - 6.24
     - 3.82
     - 5.85
     - 4.27
   * - every cell, 40 chains
     - 7.55
     - 8.06
     - 12.59
     - 4.62

The kit's cards give 3.9 mV um of threshold mismatch for the thin NMOS,
2.2 mV um for the PMOS, 4 nm on the width and 2 nm on the length, and 150
instances gave 0.54 % for an rppd of 2 by 5.6 um and 1.43 % for an rhigh of 4
by 2.5 um. A nominal chain at typical crosses at 1.46 mV/ps at the rotator's
gates, 1.20 at its output, 1.37 at the mixer's output, 2.95 after the
converter's first stage and 4.4 single-ended at the first inverter. An offset
moves the two crossings apart by twice the offset over the slope, so the
rotator's pairs (4.1 mV, about 6.0 by 0.3 um of slices on each at code 16)
and its loads give 6.6 ps, the mixers 4.3 ps and the converter's stages
3.4 ps of D2 against D0, near the runs. The inverters were expected at 2.3 ps
and gave 5.85 ps. The first inverter (sg13g2_inv_1, 12.6 mV on its NMOS)
turns on from a second-stage output that peaks at 1.03 V and rises at
4.4 mV/ps, so its delay follows its threshold, and it moves D0 and D2 each on
its own, which is most of the part common to both edges.

Three attempts were judged by the 40 chains at typical and slow -40 C, with
the strobe buffers' and rotators' swings read in a nominal run of the loaded
tree (D at 16, single-ended peak to peak). The attempts keep the device count
and order, so each is judged on the same normalised draws as the first.

.. list-table::
   :header-rows: 1

   * - Attempt
     - typical: D0, D2 against D0, 3-sigma skew (ps)
     - slow -40 C: the same
     - swings, buffer and DTL rotator output (V)
   * - none
     - 7.55, 12.59, 48.5
     - 8.63, 14.18, 54.7
     - 0.411, 0.325 at typical, 0.367, 0.240 at slow
   * - 1: loads of rotator, mixers and converter at four times the area and the
       same resistance, converter's first inverters sg13g2_inv_4
     - 4.46, 9.81, 37.8
     - 4.87, 10.90, 42.0
     - 0.411, 0.324 at typical, 0.410, 0.314 at slow -40 C
   * - 2: as 1, rotator slices 1.6 times wider and 0.5 um long (2.5 mV a pair)
     - 4.83, 10.62, 40.9
     - 5.11, 11.43, 44.0
     - 0.314, 0.266 at typical, 0.279, 0.189 at slow
   * - 3: as 1, mixer pairs 16/0.65 um (1.7 mV), the rotator's output
       capacitors removed
     - 5.13, 8.80, 33.9
     - 6.13, 9.97, 38.4
     - 0.412, 0.260 at typical, 0.366, 0.192 at slow

Larger slices took a quarter of the buffers' swing and a fifth of the
rotator's, so the slopes fell about as fast as the offsets. Larger mixer pairs
load the rotator more than the capacitors they replace. The converter bench at
slow showed that the inverters of attempts 1 and 3 break the converter: its
duty cycle fell from 48.93 to 46.42 % at slow and from 48.13 to 45.29 % at
slow -40 C, where its settling grew to 1.08 ns. With attempt 3's mixers the
bench at slow -40 C stopped, because its smallest mixer swing (0.255 V) no
longer reaches down to 0.25 V. With the converter's loads widened and its
inv_1 kept, the duty was 48.52 and 47.72 %, so the inverters moved it.

Wider loads of the rotator and the mixers alone (rppd 4 by 11.44 and 4 by
11.24 um, 0.24 and 0.26 % mismatch) gave 47.1 ps at typical and 53.2 ps at
slow -40 C, and left the converter bench at slow within 0.1 point of duty and
0.1 ps of delay change. Hand runs of the rotator bench at slow before and
after that change gave 0 reversals, a mean step of 12.52 and 12.54 ps, 4.46
and 4.81 ps of INL and a largest reversal of 2.95 and 3.11 ps across code 32.
Every edge came 2.5 to 3.0 ps later. The wider loads are not in the design
yet, since they buy 1.4 ps of a 31 ps miss and no lane ran with them.

Sizing cannot close the row. The offsets of the rotator and the mixers are
about half the variance of D2 against D0 and would go with an AC-coupled
converter input or a duty-cycle correction, whatever their size. The part of
both edges needs a stronger first inverter with the converter's duty centred
again at every corner.

38. E clocks late of the middle of their D pair
------------------------------------------------

After failure note 36 the tree sweep put every E clock late of the middle of
its D pair, by a mean of 8.47 ps at fast against 8 ps, 5.16 at typical, 3.57
at slow and 2.66 at slow -40 C (CI run of d8968a9). An edge mixer's load and
the converter input form its pole, about a quarter of a period behind the
crossing, so a shorter load moves E earlier with little change of its swing
when the tail grows by as much. Two trims, each swept in the whole tree at
the four corners (bench/tree_sweep.tcl through `signoff sim` on a copy of the
model bench's clock-path configuration, schematic, about 800 CPU s a corner),
gave the E offsets below (mean over the codes, E0 and E1; E2 and E3 within
0.03 ps of them).

.. list-table::
   :header-rows: 1

   * - edge_mixer load, tails
     - typical (ps)
     - slow (ps)
     - fast (ps)
     - slow -40 C (ps)
   * - rppd 2/5.5 um, 66.2 um (before)
     - largest 5.16
     - largest 3.57
     - 8.47
     - largest 2.66
   * - rppd 2/5.2 um, 70 um
     - 0.13, -2.32
     - -1.23, -4.21
     - 3.40, 1.25
     - -2.14, -2.92
   * - rppd 2/4.9 um, 74.3 um
     - -4.77, -7.55
     - largest 9.03
     - -1.80, -4.11
     - largest 8.04

The first trim moved the D offsets by 0.1 ps or less. The model bench at fast
with it (signoff sim, schematic) gave an E offset of 3.40 ps, a timing margin
of 65.6 ps (53.5 before) and a centre error under asymmetric jitter of 2.004
codes against 2 (2.475 before). The centring loop steps D only at a
code of midpoint error or more, so within that code D stays where the DTL put
it, and the 5.1 ps that E moved at fast moved the centre error by 0.47 codes.
That run is the third record of the centring row at fast. At slow -40 C the
same trim moved the centre error from 1.993 to 2.056 codes and the rotator
bench's interpolation error from 0.927 to 1.006 ps, and in the CI run of
636f935 the lane found no operating point there (failure note 48). The trim
was taken out again; it stands as the third record of the E offset row.

39. A lost frame word lost the group
------------------------------------

With one bit's only frame word wrong, the sequencer timed out the frame
state, flagged that bit and entered tracking with the group not aligned, so
no FIFO was released, rd_valid never rose and all 16 bits read unlocked
(case frame_lost on the logic before the fix: 0 words read in 468 words of
frame state). The time-out went to tracking without releasing the FIFOs that
held the frame word. Fix: from the first included FIFO that shows the frame
word the others get two more group words, those that miss it are flagged and
the rest are released together, and tracking starts only with the included
bits aligned (rtl/word_align.sv, rtl/training_sequencer.sv). The case now
reads 2,003 words from the other 15 bits without an error.

40. Word FIFOs without room after alignment
-------------------------------------------

The four-entry word FIFOs settle at two or three words, so a FIFO that held
for two words of frame wait overflowed and its bit read every later word
wrong (case word_alignment_stall on the logic before the fix: 12 bits that
held two words read all 2,006 words wrong). Fix: eight entries with four-bit
Gray pointers. The case now holds a bit for two words and reads 2,006 words
without an error.

41. The training enable and the override force
----------------------------------------------

train_enable acted only in the reset state, where the register map gives it
from any state; the logic now restarts training whenever it is cleared and
holds the bits in reset until it is set again. The force and mask of the
override were ANDed before their synchroniser, so a glitch of that gate could
be caught as a force; the AND is now registered on the group clock first.

42. Checks of the logic bench that could not fail
-------------------------------------------------

Three checks passed whatever the logic did. wrap compared a width with one
computed from the same two offsets, lock checked its 4,096 words on a value
that was None beyond 4,096, and sparse_sides passed when either side held.
The loop delay was the peak of a correlation that the rate gates dominated.
Now wrap compares the width register with the distance between the L and R
rotators read from their controls, lock trains for up to 8,192 words and
checks the count, sparse_sides finds from the data the side without
transitions of its own and requires that side to hold, and tb/loop_delay.py
injects single votes into every bit and counts words to the move of rot_d
(3 words on all 96 steps). Each check fails on a planted bug
(tests/faults/bench_check_*.patch, each a [[fault]] that CI runs on its one
case); in runs by hand on patched copies the lock patch gave
5,649 words, the wrap patch a width 3 codes off, the sparse patch 8 bits whose
side moved without transitions of its own (the old check passed it) and the
delay patch 4 words.

43. Loops that lost a steady drift
----------------------------------

In the drift case (the data edges one code later every 150 words for 20,000
words, then earlier at that rate) the logic as first built set b to a full
vote (+16 in 98 % of samples), D fell 2.3 codes behind at 512 words and 14.5
at 9,216, L and R closed from 14 and 15 codes to 1, and every bit was flagged
(414,879 words misread). A b measured while the DTL holds takes up the drift
of its window. Each try below was a whole drift run read on its traces of b,
D, L and R (logic in Icarus around the model, ideal clock path).

.. list-table::
   :header-rows: 1

   * - Try
     - Drift case
     - What the traces showed
   * - b limited to +-8, DTL held in the window
     - 8.9 codes behind
     - every centring step held and cleared the DTL, which with b at 8 and
       the leak stepped about once in 88 words
   * - the same, the DTL running in the window but not back across the step
     - worst 2.40 codes
     - excursions after a centring step against the drift
   * - b less the DTL's mean input before the step, limited to +-12
     - 16 codes off, all flagged
     - b ratcheted to its limit, whose headroom equals the leak's dead band
   * - the same at +-8
     - worst 2.34 codes
     - the two-valued jitter case then swung 4 codes, since the limit pulls D
       out of the flat vote
   * - a drift step at the mean rate of D's own moves over 512 words
     - within 1.2 codes in the steady drift, 5.18 at its turn
     - b at -16 stopped the DTL stepping down at the turn
   * - b halved, or set to 0, when all 64 votes of its window agree
     - 3.73, then 2.50 codes
     - with b at 0 the drift step moved D through constant data by 18 codes
   * - rate and step both gated on transitions
     - passed
     - the clean eye and two-valued cases swung 3 codes

Fix: in tracking D also steps at the mean rate of its own moves over about
512 words, the rate updated every word and the step taken only in a word with
a transition; the DTL keeps running in a b window except back across the
centring step, and a window whose 64 votes all agree gives b = 0. The drift
case's worst 256-word mean is 1.59 codes, with no bit flagged and no word
misread. The wander case misses (failure note 46).

44. Clearing the ETL froze the DTL
----------------------------------

The vote-offset window counted only while the ETL was active, so clearing
etl_enable inside a window left the DTL held for good: in the case
etl_off_tracking on the logic before the fix, 13 of 16 bits stayed in their
window and D did not move while the edges moved 10.2 codes. Fix: clearing
etl_enable sets b to 0 and ends the window. D now stays within 0.26 codes of
the moving centre (0.17 on a forced bit).

45. A flagged bit kept its loops
--------------------------------

The flags never reached the bits, so a closed-eye bit 0 kept its DTL running
and random-walked the group clock. Fix: each bit's flag is synchronised into
its rx_bit and holds both loops. In the case closed_bit_zero bit 0's D, L and
R no longer move after its flag, and the other bits read 1,029 words.

46. Wander followed worse than a D held still
---------------------------------------------

In the wander case (edges moving 1.5 codes x sin(2 pi n / 1000)) D sits 1.09
codes rms from the moving centre against 1, and three bits are worse than a
D held still (1.06). The logic before the drift step gave 1.20, and without
the drift step the new logic gives 1.03 but loses the drift case. Most of the
error is the loop's own hunting of 1 to 3 codes over a few hundred words,
not lag behind the sine. In traces of the wander case the part of D's error
at the wander's frequency was 0.35 to 0.6 codes, and the rest was hunting at
periods of 300 to 500 words: a centring step, whose midpoint is averaged over
four windows, came about 13 words after the DTL had already moved D the same
way and against the votes, and the hold while b was measured kept the DTL
from stepping back for about 110 words. Three attempts on the logic, each run
on wander, drift and two-valued jitter (ideal clock path, seed 1):

.. list-table::
   :header-rows: 1

   * - Attempt
     - wander rms, held 1.061 (codes)
     - drift, worst 256-word mean (codes)
     - two-valued swing (codes)
   * - a drift step waits until the DTL's accumulator leans its way
     - 1.031, every bit below held
     - 1.677
     - 2
   * - as 1, and in tracking a centring step barred while the accumulator
       presses the other way by 8 or more full votes
     - 0.954
     - 2.052
     - 3
   * - as 2, and a barred step kept in the integral until the bar lifts
     - 0.976
     - 1.899
     - 3

The bar breaks two-valued jitter: the accumulator leaks 1/128 a word, so a
bias of 1/16 of a vote in vote - b holds it at the bar, one direction of
centring stays barred and D walks 3 codes. None of the three passes every
case, and the logic is left as it was. Not mended; the case is a listed miss.

47. A case name matched as a pattern
------------------------------------

cocotb's runner selects every test whose name ends in the given case name,
so a case named closed_group_clock also ran inside the lock case's
simulation and overwrote its result. The case was renamed, and the bench now
passes a filter that names the one test exactly.

48. The lane without an operating point at slow -40 C
-----------------------------------------------------

In the CI run of 636f935 both lane segments at slow -40 C stopped before
their first time point: dynamic and true gmin stepping, source stepping and
the transient operating point all failed, with singular matrices reported at
internal nodes of the DTL rotator's devices and at a retimer flip-flop, and
the supply nodes ran away to tens of volts. Operating-point runs of the same
decks outside the bench (.op in place of .tran) converged with the edge
mixers as they were before failure note 38, and with the trimmed mixers and
the R code one lower, so the solver's path is at fault rather than the
circuit. A 1 Tohm shunt at every node (rshunt) made both segments at slow
-40 C converge in those runs, but both typical segments then failed every
method, so it was dropped. The edge mixers' trim of failure note 38 was taken
out, since .op runs of the eight lane decks of that CI run (four corners, two
segments, that run's codes) converged with the mixers as before it. The CI
run of 0aed887, with those mixers, then found no operating point at slow
-40 C again, where the logic now put L one code later (101 against 100).
Fix: the lane decks set gmin to 1e-10 S, a hundred times the default; in .op
runs of all eight lane decks of the CI run of 0aed887 the operating point
then converged (fast by the transient operating point, as in that run). One
lane segment at slow -40 C with it, run by hand from that CI run's deck with
gmin added (not through the bench), ran to its end and read 0 errors in 128
bits, an eye of 0.872 UI and 1111 mV (bench/measure.py on that segment
alone); the other corners' lane transients have not run with it.

49. DAC units in triode, made up by a trim
------------------------------------------

The rotator's sign switches were PMOS pass devices in the gate path, so its
slices sat at the buffers' common mode (0.81 V at slow -40 C) less a switch
drop, and the unit sources, whose gates shared the tails' bias, sat at 0.128
to 0.140 V of drain against a saturation voltage of 0.157 V at code 16 (0.044
V at the pair's crossing in the rotator bench). Their widths had been trimmed
at typical to make up for it (unit 0 over unit 15 was 1.909 at typical, 1.971
at slow -40 C and 1.815 at slow 125 C, against 1.907), so a drawn cell would
have fixed a trim that holds at one corner only.

The rotator was rebuilt. Each unit steers its current through a pair switch
(t or its complement) and then a sign switch (sa, sb or their complements) to
one of four slice pairs, a+, a-, b+ and b-, whose gates are the rotator's
inputs and whose minus pairs have their drains crossed, so no switch stands
in the gate path and the ports and code table are as before. Every idle
switch node is clamped to vdd by a minimum PMOS gated by that node's own
control, which turns the idle slices off and draws no current. The unit
sources are in exact proportion to their weights (480 um of width at full
scale, 1 um long, no trim), biased by their own diode at a density 2.5 times
below the tails', and the switches and slices scale with their units; the
slices are 0.2 um long, so that they are wider for the same gate area.

Hand runs of the whole loaded tree at code 16 (schematic, slow) gave the
least unit margin over saturation and the strobe buffer's swing below, for
slices of the width given at full scale. Wider slices lower their
gate-source voltage and so lift the unit drains, but load the buffers.

.. list-table::
   :header-rows: 1

   * - Slices
     - Margin (V)
     - Buffer swing (V)
   * - 18 um, 0.3 um long
     - 0.010
     - 0.376
   * - 20 um, 0.2 um long
     - 0.018
     - 0.390
   * - 24 um, 0.2 um long (kept)
     - 0.034
     - 0.356
   * - 27 um, 0.2 um long
     - 0.044
     - 0.335

Unit sources 1.5 times wider gained 5 mV at most, because their saturation
voltage at 125 C stays near 0.17 V. The rotator bench's margins are in note
52.

The rotator has 744 transistors against 300 before, most of them clamps,
switches and the second slice pair of each unit. Its rotator bench at slow
took 1,691 CPU s against 1,576 in the CI run of d8968a9.

50. AC-coupled slice gates
--------------------------

The plan raised the slices' gates about 0.15 V above the buffers' common
mode through coupling capacitors. A first cut with 1.35 pF capacitors and
55 kohm bias resistors from a replica of the buffers' drop passed 0.954 of
the buffer's swing with 1.3 ps of lag at slow -40 C and lifted the unit
drains to 0.29 V. But a coupling capacitor charges at the operating point to
the buffer's switched level, and the benches start with the buffers switched,
so each gate starts about 0.2 V off its bias and recovers with the bias
network's time constant, 74 ns in that cut. A network fast enough to settle
within the first 100 ns of a deck would lead the gates by about 4 ps at
640 MHz, and every tree and lane deck would still have had to run that long
before its first read. With the sign out of the gate path the
gates meet their margin on the buffers' own common mode (note 49), so they
are driven directly, and the gate swing ratio is 1 and its lag 0 by
construction.

51. The unit source bias recovered slowly
-----------------------------------------

The first bias diode of the unit sources ran at 10 uA. It drives the gates
of all 32 sources, about 5 pF, so its node recovered with a time constant of
about 25 ns from the 8 mV kick that the units' drains gave it at the start of
a run (a hand run of the tree at slow -40 C, code 16). The DAC's current, the
rotator's swing and the converters' delay drifted with it, and the rotator
bench at slow read its pass boundary codes 4.09 ps apart swept and held, with
an interpolation error of 3.37 ps against 1 ps. The diode now runs at
100 uA, its node settles in about 5 ns and the edges within 0.1 ps after the
fourth period, and a tree pass holds its first code six periods, not four.
The same bench gave 0.92 ps between swept and held reads after the change.

52. Unit margins read through a code change
-------------------------------------------

The rotator bench first read each unit's lowest drain over the period that
follows its gate code's read, which ends 220 ps after the next code is set.
Unit 16 moves at that change, and its drain dipped to 0.112 V at slow while
its switches crossed over, so the bench printed a margin of -0.067 V. The
drains are now read over the period before the read window, with the code
settled. In the same run the other units' least margin was 0.021 V at slow
and 0.066 V at slow -40 C.

53. The converter bench moved the common mode with the swing
-------------------------------------------------------------

The converter bench set its input swing through the mixer's tail current,
which moved the converter's input common mode by about 0.2 V over the swing
points, a change that the clock tree never makes. The common-mode shift
offset part of the swing's effect on the delay. The bench now keeps the
mixer's tail at its cell current and sets the swing by the strobe amplitude,
with a clock_mixer in the rotator's place and a replica mixer beside the one
under test, so the mixer's common mode is within 3 mV of the tree's clock
mixers at every corner (hand runs of the whole loaded tree, D at 16, L at 1,
R at 31) and within 10 mV over the swing points, which the bench checks. At
a fixed common mode the resistor-loaded mixer swings at most twice its drop
from vdd, 0.41 to 0.44 V over the corners, so the range ends there instead of
at 0.45 V. The figures below are from `signoff sim` of the converter bench
before and after the change (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay change, before (ps)
     - Delay change, after (ps)
     - Duty, after (%)
     - Common mode (V)
     - Top of range (V)
   * - typical
     - 5.34
     - 23.25
     - 49.14
     - 0.979
     - 0.432
   * - slow
     - 17.59
     - 21.95
     - 48.79
     - 0.904
     - 0.424
   * - fast
     - 3.44
     - 19.80
     - 50.25
     - 1.052
     - 0.414
   * - slow, -40 C
     - 3.71
     - 17.99
     - 48.29
     - 0.915
     - 0.439

The converter's delay moves by about 0.12 ps per millivolt of swing, so its
delay change is missed at every corner, and the rows are on signoff/pending.
That is a matter of the converter's design, which follows with the
duty-cycle correction loop of design review E6. The edge mixers sit 0.10 to
0.11 V below the clock mixers in common mode, so the E converters run where
this bench does not reach. At slow -40 C the first edge after the phase step
lands 1.28 ps from its settled place against the bench's 1 ps band, so the
settling time it prints jumps to 1,161 ps; no row judges it.

54. Layout of the rotator
-------------------------

layout/phase_rotator.tcl draws the rotator in one row of 34 columns at a
12 um pitch (a dummy, units 0 to 30, the parity unit and a dummy) with the
shared parts at one end. The failures below were met on the way.

- The parity unit's port was labelled tpar, and LVS found no label for par.
- The n-well of the clamps ended 0.2 um past the vdd tie at both ends of its
  band against the 0.24 um of rule NW.e; it now extends 0.3 um.
- The dummy source, drawn 0.5 um low to clear the vbd bus, put its gate
  within 0.3 um of the lower tie's pSD (rule pSD.j); it sits 0.3 um higher.
- The outn capacitor's TopMetal1 tab hung 0.35 um below its plate and left a
  0.3 um sliver (rule TM1.a); the tab stays within the plate's height.
- Magic writes rppd without the EXTBlock layer, so the script writes that
  layer into a GDS cell of its own and reads it back with `gds readonly
  true`.
- The first drawing's gate and output buses ran 444 um on Metal3 with
  different neighbours, so the extraction gave ap 113, an 170, bp 175, bn
  179, outp 200 and outn 154 fF. The gate buses moved to Metal5 with each
  tap straight above its gate and the outputs to Metal3 with taps of one
  shape, which gave ap 72.8 and an 73.3 fF, bp 117.1 and bn 120.5 fF, outp
  80.1 and outn 78.2 fF (capacitance summed over every extracted capacitor
  on the net, coupling included). Widening the bus pitch from 1.6 to 2.4 um
  changed almost nothing, because the taps dominate: the b taps run 5.9 um
  of Metal4 side by side, and bp to bn coupling alone is 50 fF.
- Isolated 0.3 x 0.3 um via pads were under the minimum metal area (384
  Metal2, 256 Metal3 and 128 Metal4 errors); they are 0.3 x 0.5 um.

The b pair's buses are still 60 % heavier than the a pair's and 2.9 % apart,
and outp has a control track below it with nothing above outn, so the
extracted rotator is not yet put into the lane (signoff/pending, layout).

55. The coarse sweep's interpolation error with the clamped rotator
-------------------------------------------------------------------

The model and lane benches read every fourth code of the tree and each
boundary's neighbours, and the rotator bench holds the cubic interpolation of
those codes within 1 ps of its full sweep of quadrants 0 and 1 (rows
rotator_interpolation and its cold row, met at 0.887 and 0.927 ps with the
rotator of before). With the clamped rotator the full sweep at slow -40 C
steps 16 ps just after a quadrant boundary and 11 ps in the middle (13.2 ps
at most before), so the phase bends harder near the boundaries, and its
steps alternate by about 0.5 ps from code to code. Three attempts, each a
run of the rotator bench at slow and slow -40 C (`signoff sim`, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slow (ps)
     - Slow, -40 C (ps)
   * - first code of a pass held four periods, read 1.5 ns after a change
     - 1.127
     - 1.005
   * - first code held six periods, since the source bias settles over
       5 ns (note 51)
     - 1.075
     - 1.005
   * - as the second, each code read 1.75 ns after its change
     - 0.798
     - 1.433

None meets both rows, and the later read costs 8 % more time in every tree
sweep, so the second stands and both rows are on signoff/pending. A code
list with two more codes after each boundary is the next thing to try.

56. The lanes' start-up, and the end of note 48
-----------------------------------------------

The singular operating point of note 48 came from the bench's start-up. All
four strobe legs started low, so every differential pair of the tree was
balanced at the operating point, every converter sat at its trip point and
every sampler latch and kit flip-flop was undecided, and the gmin of 1e-10 S
only hid it. The 180 and 270 degree legs now start high, as the complements
of the 0 and 90 degree legs, and the lane decks use ngspice's default gmin.
A rotator at a mid-quadrant code still balances its converter, so each
converter output gets a .nodeset on the side that its first code gives it.
The latches could not be set that way: ngspice's direct Newton never
converged on these decks, and gmin stepping drops the nodesets after its
first step, which left the latches at 0.54 V on both sides (tree at slow
-40 C, code 0), and at slow -40 C with D, L and R at 115, 100 and 1 the
nodesets on the latches made every method fail. The sampler latches, the
retimers' and the divider's flip-flops are therefore held by .ic on the
victim's first bit while the transient's operating point is found, and
released at its first step.

In hand runs of the lane decks (schematic, four corners, both segments,
the codes of the CI run of d8968a9 and D at 16, 48 and 80 at slow -40 C) the
decks' own operating point converged by gmin stepping in 131 to 261
iterations with the default gmin, and 8 ns of the lane at slow -40 C ran in
88.9 s with 626 time points and no step failure. A plain .op of the same
decks, which ignores the holds, still fails at slow -40 C with D at 16, 48
and 80. With the old strobe and no holds, D at 48 at slow -40 C had failed
every method after 2,873 iterations.

57. The rotator's full-range INL before and after
-------------------------------------------------

The plan asked for the rotator's INL over all 128 codes at every corner,
before and after the rebuild of note 49, because the centre error at fast
(2.475 codes in the CI run of d8968a9) followed the rotator's bow. The sweep
(bench/rotator_inl.tcl, `make rotator-inl`, outside CI) steps the L rotator
through every code in the whole loaded tree, D and R at code 16, and reads
the rotator's own output crossing 0.7 ns after each change; the INL is taken
from the straight line through code 0 and code 0 one period later. The
before column is the rotator of 93fce68 with that commit's benches, the
after column this rotator (schematic, `signoff sim` of each).

.. list-table::
   :header-rows: 1

   * - Corner
     - INL before (ps, at code)
     - INL after (ps, at code)
     - Steps after (ps)
   * - typical
     - 7.96 (84)
     - 6.66 (104)
     - 8.5 to 15.4
   * - slow
     - 9.73 (19)
     - 7.83 (20)
     - 7.6 to 15.2
   * - fast
     - 22.43 (85)
     - 9.52 (82)
     - 10.7 to 14.3
   * - slow, -40 C
     - 7.90 (53)
     - 7.10 (103)
     - 6.6 to 16.6

The bow at fast fell to less than half. The steps spread wider than before
(11.0 to 13.8 ps before, 9.5 to 15.3 ps at fast), partly because a read 0.7 ns after a change still
carries some of the idle nodes' recharge, so the step figures are looser
than the rotator bench's, which reads 1.5 ns after the change reaches the
clocks.

In the CI run of 441dce1, with this start-up, the default gmin and the
rebuilt rotator, the lane's D0 offset from the E votes at slow -40 C was
0.82 codes, against 3.01 in the CI run of 0aed887 (gmin 1e-10 S, the
rotator before) and 0.81 in that of d8968a9 (neither). The rotator and the
start-up changed together, so which of the gmin, the shunts of note 48 or
the count of 16 edge cycles moved it in the run of 0aed887 was not found.

58. The gate buses' wiring, and four floor plans that did not cut it
--------------------------------------------------------------------

What failed: the drawn rotator's gate buses carry 72.8 (ap), 73.3 (an),
117.1 (bp) and 120.5 fF (bn) of wiring (note 54), and with it in the tree
the strobe buffers' swing falls from 0.345 to 0.166 V at slow.

Cause: each gate bus reaches 64 slices through a tap. The coupling to
the other gate of the pair (28.0 fF in a, 49.4 fF in b) counts twice for a
differential drive, so a buffer side sees about 93 fF of wiring on an a
gate and 132 fF on a b gate. Most of it is in the taps, not along the
Metal5 buses: slices of the two gates of a pair alternate at 1.5 um, and
their taps run side by side from the gate contacts up to the buses (Metal2
for a) or down through the slice row (Metal4 for b, 6.7 um each). Spreading
the buses from a 2 um to a 4 um pitch raised the a pair's coupling from
28.0 to 34.8 fF, since it lengthened the taps.

Four variants of layout/phase_rotator.tcl were drawn and extracted outside
CI (Magic, flat, capacitance only, cthresh 0, the settings of the analog
configuration's extraction), each read by per-net sums of the extracted
capacitors. None was checked for DRC or LVS, and none was kept:

.. list-table:: Extracted wiring of the gate buses, fF (to vss, to the pair's other gate)
   :header-rows: 1

   * - Floor plan
     - ap
     - an
     - bp
     - bn
   * - drawn (CI run of 441dce1)
     - 72.8 (37.3, 28.0)
     - 73.3 (39.2, 28.0)
     - 117.1 (33.5, 49.4)
     - 120.5 (35.1, 49.4)
   * - each tap to its own bus only
     - 63.3 (33.9, 21.9)
     - 70.0 (42.0, 21.9)
     - 102.4 (32.8, 41.4)
     - 115.5 (36.8, 41.4)
   * - the same, slices reordered so that two taps of one gate sit side by side
     - 57.3 (32.8, 18.7)
     - 68.5 (41.8, 18.7)
     - 88.3 (31.4, 31.7)
     - 109.2 (36.7, 31.7)
   * - all four buses above the slices (ap, an, shield, bp, bn)
     - 59.5 (25.9, 20.6)
     - 68.6 (36.9, 20.6)
     - 94.1 (44.5, 39.9)
     - 101.6 (53.1, 39.9)
   * - all four above, interleaved (ap, bp, an, bn)
     - 59.6 (25.9, 8.5)
     - 75.8 (30.3, 8.5)
     - 72.5 (23.4, 14.7)
     - 86.8 (49.2, 14.7)

Each cuts 10 to 25 % and unbalances the two gates of a pair by up to
20 %, or couples a to b (12.7 to 17.4 fF in the interleaved plan), which
bends the phase law. The b taps are long because the b gates' contacts
face the a side.

Fix (not built): draw the b slices with their gate contacts below the
diffusion, so that each pair's taps are short and alike and a and b mirror
each other, with the node bars of the b slices on Metal2 inside the
diffusion and the bn node's riser moved off the slice gates; and shorten
the row. Until then the extracted rotator stays out of the models
configuration (signoff/pending, layout).

59. The strobe buffers and the b pair's load under the drawn rotator
--------------------------------------------------------------------

What failed: with the extracted rotator in all four rotators of the tree,
the strobe buffers' swing fell from 0.345 to 0.166 V at slow and the worst
16-code window's mean step to 9.27 ps, below the specification's 9.76 ps
(analog configuration, CI run of 441dce1). With the buffers then sized
for that load, the 90 degree strobe reached the L rotator 21.6 ps after its
quadrature place, and the INL over quadrants 0 and 1 was 33.1 ps.

Cause: the buffers were sized for the schematic's estimate of 10 fF on
each gate bus, and the drawn buses carry 73 to 121 fF (note 58), four
rotators on each buffer net. Under a differential drive the b pair carries
about 74 fF a side more than the a pair, because its taps run through the
slice row. Core 2's rotator takes its a pair from the 90 degree buffer, so
that buffer drives three b pairs and one a pair, and the 0 degree buffer
the reverse. The 90 degree buffer's pole therefore sits lower, and its
phase lags.

Fix: each buffer's tail is now 1.8 mA (36 times the reference), with its
input pair three times wider and its load resistors a third, so the DC
swing is unchanged and the pole moves up with the load. A MIM of 8 x 2.7 um
across each rotator's a pair, past the end of the row, brings the a pair's
load up to the b pair's, so both buffers drive four alike loads. The
rotator's two 6.5 um output MIMs were taken out, because the drawn output
wiring (75.9 and 74.6 fF) already sets the output pole near 1.3 GHz with
four mixer pairs, and the estimated wire loads left the cell. The two
buffers now draw 3.6 mA against 1.2 mA before.

The mirrored b slices that note 58 planned (gate contacts below the
diffusion, node bars on Metal2) were also drawn and extracted, and passed
LVS but not yet DRC. They cut the b buses to 100.8 and 108.4 fF, but the b
taps then cross only the outn track, which took outn to 81.6 fF against
68.6 fF on outp, so they were not kept.

Each run below is the rotator bench of the analog configuration
(`signoff sim`, extracted rotator) at slow, outside CI; the first two had
the output MIMs still in place.

.. list-table:: Strobe and rotator at slow, extracted rotator
   :header-rows: 1

   * - Buffers and a pair
     - a and b swing, V
     - b after a, ps (390.6 ideal)
     - worst mean step, ps
     - INL, ps
     - INL over quadrants 0 and 1, ps
     - interpolation error, ps
   * - as before (CI run of 441dce1)
     - 0.166
     -
     - 9.27
     - 17.1
     - 52.9
     - 1.94
   * - 1.8 mA buffers
     - 0.391, 0.363
     - 412.2
     - 10.56
     - 9.83
     - 33.1
     - 2.41
   * - 1.8 mA buffers, a pair MIM of 8 x 3 um
     - 0.331, 0.345
     - 387.4
     - 11.31
     - 9.19
     - 12.7
     - 1.72

The 3 um MIM overshot by 3.3 ps, so the one drawn is 2.7 um long (about
33 fF). At slow -40 C the 1.8 mA buffers without the MIM gave 10.48 ps of
worst mean step and 35.0 ps of INL over the two quadrants.

60. The mode's decode, a lost marker, and b and the drift rate under drift
--------------------------------------------------------------------------

What failed: four findings of the design review's fifth round on the logic
(G1 to G4). Each case below was run once on a copy of the logic before the
fix, with the cases of this change, and again in the whole logic bench after
it (RTL in Icarus around the model, ideal clock path, seed 1).

- The mode that the bits synchronise was a decode of the binary state, so
  the step from acquisition to search (001 to 010) could pass through the
  reset code. A Yosys read of the sequencer found all three wires of mode
  driven by a $pmux (tests/test_mode_register.py, which failed on the logic
  before the fix).
- A bit that missed the marker lost the group. In the case marker_lost (bit
  12's marker words sent with one bit wrong) the marker state timed out and
  left its timer running, so two words into the frame state, before any
  frame word had reached the FIFOs, every bit was flagged (flags 0xffff),
  tracking began unaligned and no word was read.
- b took up the phase error of a window in which it moved. b was set to 0
  only when all 64 votes agreed, so a window summing 50 to 63 gave b = 13
  to 16, which the tracking leak turns into a bar on the DTL. In the drift
  cases at one code per 100 words b was beyond 11 in 23 % (clean eye) and
  41 % (asymmetric jitter) of the 16-word samples, up to 16.
- The drift rate decayed over data gaps. It was updated in every word, but
  the coast steps only in words with a transition, so with half the words
  idle the coast carried half the drift. In the case drift_idle the mean D
  fell behind from 5,328 words into the drift, 15.68 codes at worst, and
  all 963 words read after the gaps were wrong.

Fix: the sequencer registers the mode, one word after the state, in the
codes that move one wire on each forward step; the frame state starts its
own count of the alignment time-out; b is held within +-11; and the drift
rate decays only in words with a transition, with every move of D counted,
a centring step in an idle word too. The move is taken from the step flags
and registered before the rate's 24-bit adder, so that path has a whole word
where it had half a word from the falling-edge step. The Yosys generic cell
count went from 64,443 (11,663 flip-flops) to 64,515 (11,666).

b is still set to 0 when all 64 votes of its window agree, which departs
from the plan's rule that b is never set to 0 by its size. With that rule
taken literally (b held within +-11 and nothing else) the clean-eye drift
cases failed: b sat at its limit in 75 % of the windows of the drift case,
whose worst 256-word mean went from 1.59 to 5.43 codes, the requirement's
drift case reached 10.26 codes (2.09 before its turn), drift_idle fell 16
codes behind with seven bits flagged, and drift_asymmetric reached 10.06. On
a clean eye a third of a code is a full vote, so a b of 11 from such a
window holds the DTL at 5/16 of a vote, one step in about 200 words, which
cannot turn the coast.

The drift cases before and after the fix are given in the following table,
as the worst mean D over 256 words against the moving centre, in codes, and
the share of b windows with b at 11 or beyond.

.. list-table::
   :header-rows: 1

   * - Case
     - Before the fix
     - After the fix
     - Before the turn, after
     - From the turn on, after
     - b windows at the limit, before and after
   * - drift, one code per 150 words
     - 1.586
     - 1.909
     - 1.565
     - 1.909
     - 0.197 after
   * - drift_requirement, one per 100
     - 2.669
     - 2.769
     - 1.223
     - 2.769
     - 0.249, 0.258
   * - drift_asymmetric, one per 100, 0.2 UI
     - 4.640
     - 4.296
     - 1.404
     - 4.296
     - 0.588, 0.582
   * - drift_idle, one per 100, every other 8 words idle
     - 15.681
     - 7.663
     - 1.352
     - 7.663
     - 0.164, 0.217

Every case now follows the steady drift within 1.57 codes, and none flags a
bit or misreads a word. What still fails is the turn, where the edges
reverse at once from one code per 100 words later to one earlier: the coast
keeps the old rate until the DTL's and the centring steps have turned the
estimate, over about 512 words with a transition, and D overshoots by 2.8
codes on the clean eye, 4.3 under asymmetric jitter and 7.7 with half the
words idle, where centring steps are rare (115 b windows in the case against
1,503 on the clean eye), since a side holds in a window with fewer than 16
of its transitions. The same logic with the rate as before (only b's
limit changed) gave 1.59 codes on the drift case, so the rate change moves
that case's turn by about 0.3 codes. The three cases are listed misses; not
mended.

The case asymmetric_wide (0.3 UI x u^4, 1.5 times the specification's
asymmetric jitter) locks every bit without a flag and reads 713 words
without an error before and after the fix. Its worst centre error was 1.00
codes before the fix, with b from -8 to -12, and is 1.41 after, with b from
-8 to -11. The case marker_lost now flags bit 12 at the marker's time-out,
the other 15 bits show the frame 14 or 15 words into the frame state, which
lasts 17 words, and 2,003 words are read without an error.

61. E, L and R paired with D bits half a word away
--------------------------------------------------

What failed: no bit could lock on the retimers as built. The edge retimer
moves qe, ql and qr on the falling edge of ck160 and holds E, L and R of the
640 MHz cycle whose D bits d_half holds at the next rising edge, which are
bits 8 to 12 of the word that word_now takes there. The phase detector voted
on the falling edge, where d_half holds bits 0 to 4 of the next word and qe
is changing, and the eye tracker compared L and R with first_half[0], bit 0.
Every sample was compared with D bits 8 UI from its own. The logic bench had
presented e, l and r at the rising edge holding the word's first cycle, the
pairing that the logic expected, and the lane bench compared only q with the
sent bits, so neither saw it.

Runs before the fix:

- bench/pairing.py on the two segments of the typical lane (waveforms of the
  lane bench run at 9582e1d, whose retimers are those of the landed lane),
  with the old read (--e-read fall:0 --side-read rise:-8): E pairs with the
  bits 8 before those compared (-8), L and R with the bit 8 after (+8), 20
  reads contradict the intended bits, and qe changes 272 ps after the edge
  that read it.
- The logic bench with the retimers' timing (d_half and e, l, r changing
  290 ps after the falling edges of clk320 and clk160, E, L and R of the
  word's third cycle) on the logic before the fix: the lock case locked 0 of
  16 bits, every bit was flagged, and L and R stayed at -1 and +1. The loop
  delay case saw no vote move rot_d, since its votes sit in bits 8 to 12.

Fix: the phase detector votes on the rising edge from d_half[4:0] and e, and
the eye tracker reads L and R against d_half[0], with first_half[7] and
d_half[1] for the transitions on either side. The DTL filter, which runs on
the falling edge, works out its next state for each of the three votes from
its own registers, so the vote only selects one on the half-word path. A
Yosys proof (equiv_make, equiv_simple and equiv_induct over five steps, run
outside CI) found the new filter equal to the one before for every vote of
-1, 0 and +1. The vote is used on the same falling edge as before, so the
loop delay stays at 3 words.

Runs after the fix, at typical: pairing offsets 0 for E and for L and R, no
contradicting read (35 reads decide E and 14 L and R), 1,274 ps of setup
and 1,820 ps of hold at the logic's inputs (d_half's, half a clk320 period
less and more the retimer's clock-to-output); lock in 1,419 words and a
centre error of 1.701 codes on the model (the lane bench run at 9582e1d).
The model bench runs of 9582e1d at slow, slow -40 C and fast locked in
1,689, 1,625 and 1,423 words, with centre errors of 2.126, 2.107 and 2.306
codes, which miss the specification's 2 (2.154, 2.195 and 1.973 before).
The fault read_edge plants the old read and is caught by the lock case.

The logic bench on the fixed logic, seed 1, missed two cases that passed
before, and both pass at seeds 2 and 3. In two_valued_jitter D swung 3 codes
over the last 2,000 words against 2. In constant_data 11 of the 48 codes moved
at words 3,014 to 3,016, six to eight words into the words that the case
checks; they are the moves of an ETL window that ended there and held the
last words of live data, where the window ended at word 2,990 before. The
drift_idle case lost its turn: 15.73 codes at worst, with bit 13 flagged and
every word read wrong after it (7.66 codes and no wrong word before). At
seed 2 it gave 15.26 codes with the words read wrong, against 14.45 codes and
no wrong word on the logic before the fix, and at seed 3 both logics read
3,852 words wrong (15.72 and 15.53 codes), so the turn of that case was lost
before as well. The three are listed misses, not mended.
