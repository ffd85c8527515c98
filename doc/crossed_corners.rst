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
one run for each bench and corner. The locked corners of sections 3 and 4
were run the same way for comparison. The locked-corner figures of sections 5
and 6 are those of the rotator, model and converter benches in the CI run of
b9c98fd, read from that run's logs.

The limits' rows at -40 C (``at = { temp = -40 }``) make signoff run a bench
a second time at -40 C at every corner it is given. ``make crossed`` therefore
passes each crossing's own temperature with ``--at``, so each bench runs once,
at the crossing's own temperature.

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
   * - phase_rotator
     - rotator (bench/rotator.tcl, as in the project's configuration)
     - the L rotator in the whole loaded tree over every code of quadrants
       0 and 1: reversals, mean step and INL of the worst 16-code window, INL
       over the two quadrants, error of the coarse sweep's interpolation,
       gate swing and lag of the sign switches, lowest unit source drain,
       largest reversal of a word-rate step across code 32
   * - bias_gen, cml_buffer, clock_mixer, edge_mixer, cml_to_cmos
     - clock_path (bench/crossed/clock_path.tcl, the model bench's
       clock-path runs: bench/tree_sweep.tcl and bench/clock_samples.tcl
       side by side, both on clock_tree)
     - coarse sweep of the whole loaded tree (every fourth code and the
       quadrant-boundary neighbours): systematic offsets of D1 to D3 and of
       E, L-to-D0 and R-to-D0 skews, duty cycle of every sampler clock; 40
       mismatch chains of the D path: edge sigmas and the model's 3-sigma
       skews
   * - cml_to_cmos
     - converter (bench/converter.tcl, as in the project's configuration)
     - duty cycle and delay of the converter alone over its input swing,
       input-referred offset
   * - data_retimer, edge_retimer, clock_divider
     - retimer (bench/crossed/retimer_capture.sp, ten samplers on a PRBS7
       input of +-25 mV with kit-inverter clocks)
     - data and edge bits compared and their errors

The sampler bench takes 6 to 12 CPU seconds a run, the driver bench 4 to 7,
the converter about 70, the retimer bench 410 to 560, the clock path 1,270 to
1,320 and the rotator bench 1,380 to 1,680.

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

4. Driver and retimers
----------------------

The driver and the retimers give the figures in the following table. The
retimer column counts errors among the 128 data bits and the 31 edge, L and R
bits that the bench compares.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Retimer errors
   * - typical
     - 40.3
     - 40.2
     - 0 of 128, 0 of 31
   * - slow
     - 57.4
     - 59.9
     - 0 of 128, 0 of 31
   * - fast
     - 27.6
     - 29.7
     - 0 of 128, 0 of 31
   * - slow_cold_bcs
     - 51.8
     - 52.6
     - 0 of 128, 0 of 31
   * - fast_hot_low
     - 35.2
     - 41.5
     - 0 of 128, 0 of 31
   * - fast_wcs
     - 27.6
     - 29.7
     - 0 of 128, 0 of 31
   * - slow_bcs
     - 57.4
     - 59.9
     - 0 of 128, 0 of 31

The driver has no kit passive either, so fast_wcs and slow_bcs repeat the
fast and slow corners for it.

5. Rotator
----------

The rotator bench was run at the crossings nearest the clock path's budgets,
slow_cold_bcs and fast_hot_low, by ``signoff sim bench/crossed/crossed.toml
rotator --corner slow_cold_bcs`` (whose second run at -40 C, the same
temperature, was stopped) and ``signoff sim bench/crossed/crossed.toml rotator
--corner fast_hot_low --at temp=125``. The cells are the schematics of commit
870cf2b, which this document's commit does not change. fast_wcs followed, as
the end of this section describes. The locked corners are the CI run of
b9c98fd, on the same cells. Since that run the bench scripts have changed only
in the converter's mismatch header, now built from the corner's own, and in
the mismatch chains' check for shared edges. Every figure is from the
schematic. The Row column names the row that judges the figure at slow
(``rotator_*`` of signoff/apaeyetrack.limits.toml, and
``rotator_interpolation`` of signoff/apaeyetrack.toml), or the plan of the
architecture (section 2) where no row does.

.. list-table::
   :header-rows: 1
   :widths: 22 16 10 10 11 11 10 10

   * - Figure
     - Row
     - slow
     - slow at -40 C
     - slow_cold_bcs
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - reversals
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - mean_step_ps
     - 9.76 to 14.64
     - 12.523
     - 12.969
     - 13.587
     - 12.594
     - 13.336
     - 11.831
   * - inl_ps (worst 16 codes)
     - at most 65
     - 4.457
     - 9.000
     - 16.813
     - 5.413
     - 12.973
     - 5.468
   * - step_min_ps, step_max_ps
     - none
     - 9.6, 13.5
     - 7.0, 18.2
     - 4.7, 22.4
     - 11.5, 14.4
     - 8.4, 14.7
     - 11.0, 14.2
   * - inl_two_quadrants_ps
     - none
     - 4.790
     - 11.434
     - 17.885
     - 5.233
     - 19.717
     - 7.325
   * - interp_error_ps
     - at most 1
     - 4.504
     - 5.553
     - 9.064
     - 6.279
     - 3.261
     - 3.606
   * - strobe_swing_v
     - none
     - 0.365
     - 0.404
     - 0.407
     - 0.401
     - 0.418
     - 0.397
   * - gate_swing_ratio
     - plan, 0.95 or more
     - 0.942
     - 0.888
     - 0.947
     - 0.984
     - 0.990
     - 0.962
   * - gate_lag_ps
     - plan, 10 or less
     - 44.7
     - 44.8
     - 34.6
     - 23.4
     - 20.8
     - 35.9
   * - unit_drain_min_v
     - plan, 0.1 above saturation
     - 0.068
     - 0.044
     - 0.058
     - 0.146
     - 0.135
     - 0.090
   * - sign_step_reversal_ps
     - none
     - 2.95
     - 2.04
     - 0.20
     - 1.40
     - 2.05
     - 0.40

The interpolation error at slow_cold_bcs is largest on L at code 35, at
fast_hot_low on E3 at code 15, at fast_wcs on E0 at code 62 and at slow_bcs on
E2 at code 46. The runs took 1,380.5, 1,387.2, 1,677.3 and 1,445.7 CPU seconds
as the bench printed them.

fast_wcs, the third crossing that the architecture names (section 8), was run
by ``signoff sim bench/crossed/crossed.toml rotator --corner fast_wcs --at
temp=-40`` on commit 1304428. Its first run, on 887c809, stopped after 1,559.1
CPU seconds on the bench's ngspice log check. The step run's operating point
was found by source stepping after singular-matrix warnings in gmin stepping,
and the check looked for the note of source stepping in lower case, where
ngspice writes "Source stepping completed". The check now reads the notes in
any case, and the repeated run is the one in the table. slow_bcs was run last,
by ``signoff sim bench/crossed/crossed.toml rotator --corner slow_bcs --at
temp=125`` on commit 55a6607.

6. Clock path and converter
---------------------------

The clock_path bench was run by ``signoff sim bench/crossed/crossed.toml
clock_path --corner slow_cold_bcs --at temp=-40 --samples 0`` and the same at
fast_hot_low with ``--at temp=125``, on commit 0e8c5fc. It runs the model
bench's coarse sweep of the whole loaded tree and its 40 mismatch chains of
the D path, and the model prints the skews from those chains alone (``python
-m model skews``), without the logic's codes. The converter bench was run the
same way (``signoff sim bench/crossed/crossed.toml converter``), on 0e8c5fc
with that bench added to the configuration. The locked corners are the model
and converter benches in the CI run of b9c98fd. Its clock samples at fast
stopped on a check for shared edges that has since been corrected, because two
chains can meet by chance, so no skew is given for fast. Every figure is from
the schematic. The Row column names the row of signoff/apaeyetrack.toml that
judges the model bench's figure of that name at every corner, or the plan of
the architecture (section 2).

.. list-table::
   :header-rows: 1
   :widths: 18 11 8 8 8 8 10 10 9 9

   * - Figure
     - Row
     - typical
     - slow
     - slow at -40 C
     - fast
     - slow_cold_bcs
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - d_offset_ps
     - at most 13
     - 6.128
     - 4.444
     - 6.100
     - 8.232
     - 6.361
     - 5.462
     - 8.106
     - 4.960
   * - e_offset_ps
     - at most 8
     - 5.121
     - 3.690
     - 2.692
     - 8.469
     - 7.995
     - 4.610
     - 7.274
     - 6.242
   * - skew_l_to_d_ps, skew_r_to_d_ps
     - none
     - 1.200
     - 2.300
     - 1.403
     - 0.900
     - 0.802
     - 1.119
     - 1.100
     - 1.013
   * - clock_step_min_ps
     - none
     - 3.7
     - -14.1
     - 0.5
     - 7.3
     - 7.2
     - 6.8
     - -1.6
     - 5.1
   * - duty_error_pct (tree)
     - none
     - -2.22
     - -3.24
     - -2.98
     - -1.30
     - +6.51
     - +2.78
     - -11.73
     - +9.03
   * - skew sigma D0, D2, D2 against D0 (ps)
     - none
     - 7.55, 8.06, 12.59
     - 11.71, 11.86, 19.79
     - 8.63, 9.36, 14.18
     - failed
     - 6.93, 7.53, 11.55
     - 9.22, 9.74, 15.40
     - 9.01, 10.71, 13.46
     - 9.96, 10.09, 16.43
   * - d_skew_3sigma_ps
     - at most 16
     - 48.5
     - 76.3
     - 54.7
     - failed
     - 44.5
     - 59.3
     - 58.4
     - 63.3
   * - l_skew_3sigma_ps, r_skew_3sigma_ps
     - none
     - 41.1
     - 63.8
     - 47.0
     - failed
     - 37.7
     - 50.2
     - 49.1
     - 54.2
   * - converter duty_pct
     - 49 to 51
     - 49.12
     - 48.93
     - 48.13
     - 50.73
     - 56.47
     - 53.90
     - failed
     - 58.77
   * - converter delay_change_ps
     - at most 5
     - 5.34
     - 17.59
     - 3.71
     - 3.44
     - 7.72
     - 11.12
     - failed
     - 10.73
   * - converter offset_sigma_mv
     - plan, 1.4 or less
     - 1.75
     - 2.17
     - 1.40
     - 1.62
     - 1.54
     - 3.23
     - failed
     - 2.61

The skews and offsets are magnitudes of the worst clock, each offset the mean
over the 128 codes of the coarse sweep. duty_error_pct is the sampler clocks'
duty cycle at vdd/2 less 50 %, the worst over clocks and codes. L and R sit at
the codes of D in the sweep, so skew_r_to_l_ps is 0 at every corner. The
clock-path runs took 1,312.8, 1,271.5, 1,319.6 and 1,110.7 CPU seconds (tree
sweep 831.4, 824.2, 847.5 and 711.8, clock samples 480.9, 446.8, 471.5 and
398.4), the converter runs 71.4, 70.4, 65.1 and 63.7.

fast_wcs was run the same way with ``--at temp=-40``, the clock path and the
converter on commit 1304428. There the converter bench stopped before its
figures, because its mixer currents give input swings of 0.264 to 0.735 V,
which do not cover the 0.25 to 0.45 V over which its delay change is read, so
it gives no converter figure at fast_wcs. slow_bcs was run the same way with
``--at temp=125``, both benches on commit 55a6607.

7. Findings
-----------

No block stops working at a crossing. Every sampler decision resolves and is
retimed with more than 200 ps of margin, and the retimers make no error. At
the four crossings every sampler clock of the loaded tree toggles in every
read window of the sweep, the L rotator has no reversal in any 16-code window,
the strobe buffers' outputs repeat within 6 mV from period to period, and the
edges of the 40 mismatch chains move 0.4 ps or less from one period to the
next. At slow_cold_bcs, fast_hot_low and slow_bcs every clock also moves
forwards at every coarse step (clock_step_min_ps 7.2, 6.8 and 5.1 ps). At
fast_wcs the coarse sweep reads E1 1.6 ps earlier at code 97 than at 96, and
E3 0.9 ps earlier at code 33 than at 32, next to quadrant boundaries, where
the pass boundary's code read swept and read held differ by 10.3 ps
(sweep_settle_ps). The sweep of E is thus not monotonic there, as at the
locked slow corner (-14.1 ps), while the rotator bench's sweep of every code
finds no reversal.

The following figures miss a row at a crossing. Each of these rows is missed
at a locked corner too, but the converter's duty cycle misses by far more at
the crossings, on both sides of the window.

- The converter's duty cycle is 56.47 % at slow_cold_bcs, 53.90 % at
  fast_hot_low and 58.77 % at slow_bcs against 49 to 51 %
  (``converter_duty``). In the loaded tree every sampler clock is high for
  55.6 to 56.6 % of the period at slow_cold_bcs and 57.1 to 59.0 % at
  slow_bcs, the same as the converter alone, so the converter sets it. At
  fast_wcs the tree's clocks are high for only 38.3 to 41.1 % of the period (D
  40.4 to 41.1 %, E 38.3 to 39.3 %), where the converter bench gives no
  figure. At the locked corners the converter gives 48.13 to 50.73 %. The
  passives' corner thus moves the duty cycle by 8 points between slow at -40 C
  (wcs) and slow_cold_bcs (bcs), by 10 points between slow (wcs) and slow_bcs,
  and by about 10 points between fast (bcs) and fast_wcs in the tree, high
  with bcs passives and low with wcs. It does not move the rising edges, on
  which the samplers, the retimers and the dividers act (D2, the other output
  of D0's converter, lies 0.01 ps from 2 UI after D0 on average at
  slow_cold_bcs). The duty cycle sets how long each sampler is held in reset,
  which no bench checks with the tree's clocks at these crossings.
- The converter's delay changes by 7.72 ps at slow_cold_bcs, 11.12 ps at
  fast_hot_low and 10.73 ps at slow_bcs over its swing range against 5 ps
  (``converter_delay_change``, 17.59 ps at slow and 3.71 ps at slow at -40 C).
- The 3-sigma skew between two D clocks is 44.5 ps at slow_cold_bcs, 59.3 ps
  at fast_hot_low, 58.4 ps at fast_wcs and 63.3 ps at slow_bcs against 16 ps
  (``clock_d_skew``), between the locked corners' 48.5 to 76.3 ps.
- The interpolation error of the coarse sweep is 9.06 ps at slow_cold_bcs,
  6.28 ps at fast_hot_low, 3.26 ps at fast_wcs and 3.61 ps at slow_bcs against
  1 ps (``rotator_interpolation``), against 4.50 at slow and 5.55 at slow at
  -40 C. These runs read the sweep before boundary codes were read a period
  later and before every edge was read from both sides of its window start
  (failure note 36), which brought the locked corners to 0.887 and 0.927 ps,
  so the crossings' interpolation errors, E offsets and INL figures include
  the early reads and slow boundary codes of that note. They are not rerun.

The E offset at slow_cold_bcs is 7.995 ps against 8 ps (``clock_e_offset``),
so it meets the row by 0.005 ps, where slow at -40 C has 2.7 ps. At fast_wcs
it is 7.274 ps and at slow_bcs 6.242 ps. The rows of the limits file on the
rotator hold at the four crossings, but the 16-code INL at slow_cold_bcs
(16.8 ps, with single steps of 4.7 to 22.4 ps) and at fast_wcs (13.0 ps) is
above the budget's 12 ps for the rotator INL over the D window (architecture,
section 7), at slow_cold_bcs nearly four times that of slow. At fast_wcs the
INL over the two quadrants is 19.7 ps, the largest of all corners. The plan
asks the sign switches to pass the whole swing within 5 % and 10 ps, and the
units to keep 0.1 V above saturation, which the locked corners miss. At
slow_cold_bcs the switches pass 0.947 of the swing 34.6 ps late and the lowest
unit source drain is 0.058 V. At fast_hot_low they pass 0.984 of it 23.4 ps
late, so the lag misses there, and the lowest drain is 0.146 V. At fast_wcs
they pass 0.990 of it 20.8 ps late, and the lowest drain is 0.135 V. At
slow_bcs they pass 0.962 of it 35.9 ps late, and the lowest drain is 0.090 V.
The converter's offset sigma over its 40 samples is 1.54 mV at slow_cold_bcs,
3.23 mV at fast_hot_low and 2.61 mV at slow_bcs, above the plan's 1.4 mV, as
at typical, slow and fast.

An earlier copy of the loaded clock path at one code, which the clock_path
bench now replaces, gave a D0 duty cycle of 49.10 % at fast_wcs, where the
fast corner gave 50.31 % (the tree sweep above gives 40.4 to 41.1 % for the D
clocks at fast_wcs), and a strobe buffer swing of 0.398 V or more at every
crossing. At fast_hot_low the driver's pull-up (35.2 ohm) and pull-down (41.5
ohm) differ by 16 %, against a typical budget of 10 %, which the driver meets
at typical (40.3 and 40.2 ohm).
