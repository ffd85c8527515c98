# apaeyetrack

apaeyetrack is the read-data receiver of one pin of a stacked-DRAM controller PHY on
IHP SG13G2 1.2 V CMOS. Data arrives at 2.56 Gb/s (UI 390.6 ps) over a 3 mm interposer
line from an unterminated inverter driver on the DRAM base die. The receiver is quarter
rate. Four 640 MHz strobe phases are buffered in CML as near sine waves and steered by
three CML quadrature phase rotators in steps of 1/32 UI. The data-tracking rotator sets
the four data clocks D0 to D3, fixed half-weight mixers between adjacent data clocks give
the four edge clocks E0 to E3, and the L and R rotators each give one eye-monitoring
clock on the phase of D0. Ten StrongARM samplers compare the pad with VREF, and kit
flip-flops retime their decisions to 320 and 160 MHz. The SystemVerilog logic closes a
bang-bang data-tracking loop on D and E and an independently controlled eye-tracking
loop on L and R, which finds the eye's left and right limits and steps D to their
midpoint (Song and Kwon, "Clock- and Data-Recovery Circuit With Independently Controlled
Eye-Tracking Loop for High-Speed Graphic DRAMs", IEEE TCAS-II, 2011).

## 1 Block diagram

```
 DRAM base die                     interposer, 3 mm                 controller PHY, one bit
 PRBS7 -> tx_driver -> pad == coupled RLGC line == pad -+-> strongarm x4 (D0..D3) -> data_retimer -> q[7:0] @ 320 MHz
        VDDQ/VSSQ bumps and grid,   two driven neighbours +-> strongarm x4 (E0..E3) -+
        13 aggressor currents                              +-> strongarm (L), (R) ----+-> edge_retimer -> qe[3:0], ql, qr @ 160 MHz
 strobe 4 x 640 MHz, 50 ohm -> cml_buffer x2 -+-> phase_rotator, DTL core 1 and 2 -> clock_mixer (D), edge_mixer (E) -> cml_to_cmos -> D0..D3, E0..E3
                                              +-> phase_rotator L -> clock_mixer -> cml_to_cmos -> L
                                              +-> phase_rotator R -> clock_mixer -> cml_to_cmos -> R
 bias_gen -> every tail and DAC;  clock_divider: D0 -> 320 and 160 MHz
 logic (rtl/, per bit on its own clocks): last 1:2 demux, word rotation, majority-vote PD,
   second-order DTL filter, ETL, three rotator decoders; per group: word FIFOs and alignment,
   PRBS7 generator and checkers, training sequencer, APB3 registers (doc/register_map.rst)
```

## 2 Verification flow

Every corner runs the same chain, in the `model` and `lane` benches of
signoff/apaeyetrack.toml (bench/lane.tcl). Block runs in ngspice give the data arrival at
the sampler input, the victim and crosstalk pulses and the supply bounce
(bench/pulses.tcl), the sampler's decision instant, and the edge of every one of the ten
sampler clocks for all 128 codes of its rotator in the whole loaded clock tree
(bench/tree_sweep.tcl). The tree sweep holds most codes for two periods and corrects
their edges for the converters' slow recovery, and holds quadrant boundaries for ten. It
costs about 45 CPU minutes a corner, so it runs once a corner for the model, lane and
rotator benches: its decks read only files of their own folder under build/tree_sweeps,
named by a hash of the decks and every file that they read, and the first bench runs it
under a lock while the others wait and read it. The Python model (model/) builds the eye, the peak-distortion eye
and the timing and voltage budgets from them. The logic then runs in Icarus under cocotb
with the model closing its loops word by word for the 16 bits (tb/run_corner.py), from
reset with 0.5 UI of skew and under 0.2 UI of asymmetric jitter. The `lane` bench goes on
to the whole transistor lane with the D code the logic found (circular mean of its last
256 D codes) and its final L and R offsets. The lane carries PRBS7 in two segments side
by side, each with its own settling, with both neighbours and the 13 aggressors switching.

The rotator bench (bench/rotator.tcl) reads the L column of the same sweep for the
rotator rows over all 128 codes, and steps L across code 32 at word rate in both
directions in the whole tree. The logic bench (tb/run_bench.py) runs the ten cases of the loops around the model at an
ideal clock path, and the Icarus reset test (tb/reset_test.sh) counts unknown outputs
after reset. The sampler bench (bench/sampler.sp) gives the resolve time, the retiming
margins and the untrimmed offset over 40 fixed-seed mismatch samples.

## 3 Results

The figures below come from one CI run (`.ci/run` with an empty HOME) on a clean clone of
commit 181bdbe, on the schematic netlists; no layout is extracted yet. Each lane figure is
from the transistor lane on the codes that the logic found on the model at that corner,
each model figure from the Python model and the logic in Icarus on that corner's block
runs, and each rotator figure from the settled sweep of the whole loaded tree. The run
took 3,142 s of wall time on 8 cores, while other runs of this work held two of the
cores for its first 12 minutes. It ended SIGNOFF FAIL for one reason: lock_time,
then still on signoff/pending, was met at every corner, and a pending row under which
nothing fails must go. Commit 7662ef2 removes that row; every other failing item was on
the pending list, and both planted faults were caught. A second CI run, on a clean clone
of 7662ef2 with no other work on the machine, gave the same figures, ended SIGNOFF OPEN
and took 2,943 s. Every run is one ngspice
transient, whose devices are silent, so a bit count proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 256 | 256 | 272 | 256 |
| eye width at the sampler input, lane | UI | 0.918 | 0.883 | 0.952 | 0.878 |
| eye height about VREF, lane | mV | 1161 | 1104 | 1243 | 1109 |
| energy per bit (receiver and victim driver), lane | pJ | 5.58 | 4.89 | 6.34 | 4.80 |
| eye width, model | UI | 0.956 | 0.942 | 0.978 | 0.940 |
| model against lane eye width | % | 4.16 | 6.66 | 2.72 | 7.06 |
| D0 offset from the E votes, lane | codes | 0.75 | 2.35 (29 of 29 late) | -0.49 | 2.60 (29 of 29 late) |
| D, L and R codes from the logic |  | 9, 122, 23 | 1, 115, 15 | 115, 100, 1 | 120, 105, 8 |
| lock from reset, 16 bits, model and logic | words | 1686 | 1680 | 1841 | 2215 |
| centre error under asymmetric jitter, model and logic | codes | 1.519 | 1.429 | 2.177 | 3.000 |
| E clocks against the middle of their D pair, mean, tree sweep | ps | -0.6 to 1.2 | 20.4 to 22.9 | -38.0 to -36.1 | 68.0 to 70.1 |
| L against D0 at equal codes, largest, tree sweep | ps | 3.02 | 2.22 | 3.00 | 3.80 |
| CPU of the lane bench | s | 4800 | 1668 | 5503 | 1840 |

The lane bench at typical and fast ran the tree sweep of its corner, and at slow and
slow -40 C the rotator bench ran it, so their CPU figures differ by about 2,900 s; the
model benches read the sweeps and took 117 to 146 CPU s each. The rotator bench gave 0
reversals at slow and slow -40 C, worst 16-code windows of 12.44 and 14.10 ps of mean step
(limits 9.76 and 14.64 ps) and 4.21 and 21.77 ps of INL, and a largest reversal of 1.5 and
0.9 ps when L stepped across code 32 at word rate. The sampler bench gave a resolve time
with 25 mV of 343 ps at slow and 355 ps at slow -40 C, D retiming margins of 244 and
225 ps, E and L/R margins of 439 and 421 ps, and an untrimmed offset sigma of 4.43 mV over
40 fixed-seed samples at slow. The logic bench passed its ten cases at the ideal clock path
with 0 failures, and the reset test found 0 unknown outputs. The model took the 3-sigma
clock skews of the 40-sample mismatch run (model/data/clock_skew.txt), which leave it
15.1 ps of timing margin at fast, 101.4 ps at slow and 145.2 ps at typical.

Centring at fast and the E balance at slow miss their limits after a second attempt and
stand on signoff/pending with their records and causes: the rotator's phase bows across
each quadrant, which moves the code midpoint of L and R off the time midpoint, and the E
clocks sit 20 to 70 ps late against the middle of their D pair at the slow corners, which
the vote offset takes out of the loop but not out of the raw E votes. The asymmetric
jitter case of the logic stays a listed miss at every corner: its check that no word sits
more than 2 codes off the centre saw 2.0 to 4.0 codes. The plots doc/channel_loss.png,
doc/eye_typical.png and doc/eye_slow.png show the channel's loss and the first lane
segment's eye at typical and slow from the CI run of 181bdbe (bench/plot_eye.py); the
channel's |S21| at 1.28 GHz is -1.999 dB (bench/channel_check.py), and the driver's output
resistance is 40.3 ohm up and 40.2 ohm down at typical (bench/tx_driver_tb.sp).

## 4 Set-up

Two commands do all set-up on a fresh machine of this kind. The first runs the lane at
the typical corner; the second passes the tests.

```
make lane
make test
```

`make lane` netlists every schematic and runs the `lane` bench through `signoff sim` at
the typical corner, about 80 CPU minutes. `make test` runs the tests of the measurement
code, the model and the logic bench's checks. CI (`.ci/run`) installs what it uses, runs
`make test`, netlists every schematic from its source and runs `signoff run` whole on
each configuration in signoff/. `make logic` runs the logic bench alone, `make
reset-test` the reset test, and `make rotator` the rotator bench over 128 codes at slow
and slow -40 C, which CI runs too.

CI took 2,943 s on 8 cores in the run of 7662ef2 (section 3). Its CPU goes mostly to four sweeps of
the clock tree, one a corner, of 2,100 to 2,900 CPU s each against the 8 CPU minutes that
the plan allows all block runs of a corner, and to eight lane segments of 15 to 25 CPU
minutes each. The sweeps run first, 16 passes side by side, and the lane segments after
them, so a machine with half the cores would take about twice as long, near the 120
minutes that CI allows.

The project needs these tools on the machine: ngspice 45, xschem, tclsh 8.6, Icarus
Verilog, Python 3 with NumPy, matplotlib and cocotb, GNU make, flock and sha256sum, and `signoff`, the
sign-off command of this machine, which judges every figure against the locked limits.
Only the verdict SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN
means that every failing item is on signoff/pending, the list of the specification's rows
and parts that are not met or not built yet.

## 5 Files

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells/ | one cell list per block, the xschem schematic and symbol made from it by cells/assemble.tcl, and the lane top |
| bench/ | channel, pads, supply grid, strobe and references, PRBS source, block runs, lane script, measurement code, bench decks |
| rtl/ | SystemVerilog logic, one module a file |
| tb/ | cocotb bench around the model, its runners, and the Icarus reset test |
| model/ | Python model of the lane's eye, budgets and word-level link |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | design review, failure notes, register map, crossed corners and plots |
| tests/ | tests of the measurement, model and bench code, cases/, faults/ |
