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
