.. ===========================================================================
.. crossed_corners.rst : block benches at the corners the locked set misses
.. ===========================================================================

Crossed corners
===============

1. Corners
----------

The locked corners are typical, slow (ss, 1.14 V, 125 C, wcs passives) and
fast (ff, 1.26 V, -40 C, bcs passives), and the slow corner is also run at
-40 C. The supply range of 1.14 to 1.26 V, the junction range of -40 to 125 C
and the two passive corners allow combinations that these do not reach. The
four crossings in the following table were each run once, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 16 14

   * - Name
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs
   * - fast_wcs
     - ff
     - 1.26
     - -40
     - wcs
   * - slow_bcs
     - ss
     - 1.14
     - 125
     - bcs

The crossings are extra corners of bench/crossed/crossed.toml, a
configuration that holds the project's limits, the leaf cells and the benches
below, and is not one of the configurations that CI runs. Every figure in this
document comes from the schematic netlists, in a run of
``signoff sim bench/crossed/crossed.toml BENCH --corner NAME --samples 0``,
one run for each bench and corner. The locked corners were run the same way
for comparison.

2. Benches
----------

Each block is judged by its shortest bench, as the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Block
     - Bench
     - Figures
   * - strongarm
     - sampler (bench/sampler.sp)
     - resolve time with 25 mV at the input, earliest retimer clock that
       takes the decision, retiming margins, offset of the nominal die
   * - tx_driver
     - driver (bench/tx_driver_tb.sp)
     - output resistance pulling up and pulling down at vddq/2
   * - cml_buffer, phase_rotator, clock_mixer, cml_to_cmos
     - clock_path (bench/crossed/clock_path_code.sp, the loaded clock path
       of bench/clock_path_tb.sp at D code 8, L code 120, R code 24)
     - duty cycle of the D0 sampler clock, single-ended swing of the
       strobe buffer output
   * - data_retimer, edge_retimer, clock_divider
     - retimer (bench/crossed/retimer_capture.sp, ten samplers on a PRBS7
       input of +-25 mV with kit-inverter clocks)
     - data and edge bits compared and their errors

The sampler bench takes 6 to 12 CPU seconds a run, the driver bench 4 to 7,
the clock path about 90 at slow and the retimer bench 410 to 560.

3. StrongARM sampler
--------------------

The sampler clock comes through the converter's two output inverters with
the lane's load, the input through 50 ohm and the pad, and VREF is vdd/2
through 1 kohm with 2 pF. Resolve time is measured from the clock's mid-rail
crossing to the SR output's, and the worse of a rising and a falling decision
is given. The capture time is the earliest retimer clock, after the sampler
clock, at which the kit flip-flop takes both decisions within 1.1 times its
own clock-to-output time, so it is the resolve time and the setup time
together. The margins are the retiming intervals (781 ps for D, 977 ps for E,
L and R) less the capture time and a skew allowance of 41 ps. The offset is
that of the nominal die, from a ramp at 1 mV a cycle. The figures are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 16 14

   * - Corner
     - Resolve (ps)
     - Capture (ps)
     - D margin (ps)
     - E, L, R margin (ps)
     - Offset (mV)
   * - typical
     - 230.1
     - 334.5
     - 405.8
     - 601.1
     - 1.4
   * - slow
     - 342.9
     - 496.2
     - 244.0
     - 439.3
     - 0.8
   * - slow at -40 C
     - 354.9
     - 515.0
     - 225.2
     - 420.5
     - 0.2
   * - fast
     - 162.5
     - 237.8
     - 502.5
     - 697.8
     - 2.0
   * - slow_cold_bcs
     - 354.9
     - 515.0
     - 225.2
     - 420.5
     - 0.2
   * - fast_hot_low
     - 221.4
     - 311.6
     - 428.6
     - 623.9
     - 1.0
   * - fast_wcs
     - 162.5
     - 237.8
     - 502.5
     - 697.8
     - 2.0
   * - slow_bcs
     - 342.9
     - 496.2
     - 244.0
     - 439.3
     - 0.8

The sampler bench holds no kit resistor or capacitor (its wire loads are
plain capacitors), so a crossing that changes only the passives gives the
figures of the locked corner with the same devices, supply and temperature.
The worst point of every corner is slow devices at -40 C, where the resolve
time is 354.9 ps against the specification's 500 ps and the D margin is
225 ps.

4. Driver, clock path and retimers
----------------------------------

The other blocks give the figures in the following table. The retimer column
counts errors among the 128 data bits and the 31 edge, L and R bits that the
bench compares.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 15 26

   * - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
     - D0 duty (%)
     - Buffer swing (V)
     - Retimer errors
   * - typical
     - 40.3
     - 40.2
     - 50.11
     - 0.411
     - 0 of 128, 0 of 31
   * - slow
     - 57.4
     - 59.9
     - 50.18
     - 0.368
     - 0 of 128, 0 of 31
   * - fast
     - 27.6
     - 29.7
     - 50.31
     - 0.443
     - 0 of 128, 0 of 31
   * - slow_cold_bcs
     - 51.8
     - 52.6
     - 50.04
     - 0.407
     - 0 of 128, 0 of 31
   * - fast_hot_low
     - 35.2
     - 41.5
     - 50.50
     - 0.403
     - 0 of 128, 0 of 31
   * - fast_wcs
     - 27.6
     - 29.7
     - 49.10
     - 0.423
     - 0 of 128, 0 of 31
   * - slow_bcs
     - 57.4
     - 59.9
     - 50.72
     - 0.398
     - 0 of 128, 0 of 31

The driver has no kit passive either, so fast_wcs and slow_bcs repeat the
fast and slow corners for it.

5. Findings
-----------

No block stops working at a crossing. Every sampler decision resolves and is
retimed with more than 200 ps of margin, the converter's duty cycle stays
within 50 % +-1 %, and the retimers make no error.

Three figures sit nearest their budgets, none of which is a row of the
specification. At fast_wcs the D0 duty cycle is 49.10 %, 0.9 % from the
converter's budget of 50 % +-1 % and the widest of all corners. It differs
from the fast corner (50.31 %) in the passives alone, that is the resistors
and MIM capacitors of the buffers, mixers and converters. At fast_hot_low the
driver's pull-up (35.2 ohm) and pull-down (41.5 ohm) differ by 16 %, against a
typical budget of 10 %, which the driver meets at typical (40.3 and 40.2 ohm).
The strobe buffer's swing is lowest at the locked slow corner (0.368 V, below
its 0.4 V budget at slow) and is 0.398 V or more at every crossing.
