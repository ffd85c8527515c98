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
signoff/apaeyetrack.toml (bench/lane.tcl). Each bench runs its own block runs in its
own folder and reads no file that another bench wrote. Block runs in ngspice give
the data arrival at the sampler input, the victim and crosstalk pulses and the supply
bounce (bench/pulses.tcl), the sampler's decision instant, and the edges of all ten
sampler clocks in the whole loaded clock tree (bench/tree_sweep.tcl). The tree is swept
at every fourth code and at each quadrant boundary with its neighbours, each code read
1.5 ns after its change reaches the clocks, and bench/clock_edges.py interpolates each
quadrant to all 128 codes. The model bench also runs 40 mismatch instances of the D
clock chain (rotator core, mixer and converter, driven by the buffers' recorded
outputs) and 40 of the sampler at its own corner and temperature
(bench/clock_samples.tcl, bench/sampler_samples.tcl); the lane bench runs no samples.
The Python model (model/) builds the eye and the peak-distortion eye from these runs.
The logic then runs in Icarus under cocotb with the model closing its loops word by
word for the 16 bits (tb/run_corner.py), from reset with 0.5 UI of skew and under 0.2
UI of asymmetric jitter, and the model's timing and voltage budget follows at the
codes that the logic found, each sigma taken at the upper end of its 95 % interval
(1.28 times the sample sigma of 40). The `lane` bench goes on to the whole transistor
lane with the D code the logic found (circular mean of its last 256 D codes) and its
final L and R offsets. The lane carries PRBS7 in two segments side by side, each with
its own settling, with both neighbours and the 13 aggressors switching.

The rotator bench (bench/rotator.tcl) sweeps every code of quadrants 0 and 1 of the L
rotator in the whole tree for the rotator rows, prints the coarse sweep's
interpolation error, the buffer and gate swings and the lowest unit drain, and steps L
across code 32 at word rate in both directions. The converter bench
(bench/converter.tcl) drives cml_to_cmos from a clock_mixer over 0.25 to 0.45 V of
swing and gives its delay change, duty cycle, settling and offset over 40 instances.
The logic bench (tb/run_bench.py) runs the cases of the loops around the model at an
ideal clock path, and the Icarus reset test (tb/reset_test.sh) counts unknown outputs
after reset. The sampler bench (bench/sampler.sp) gives the resolve time, the
retiming margins and the untrimmed offset over 40 fixed-seed mismatch samples.

## 3 Results

The figures below come from one CI run (`.ci/run` with an empty HOME) on a clean clone of
commit 2430640, on the schematic netlists; no layout is extracted yet. Each lane figure is
from the transistor lane on the codes that the logic found on the model at that corner,
each model figure from the Python model and the logic in Icarus on that corner's block
runs, and each rotator figure from the settled sweep of the whole loaded tree. The run
ended SIGNOFF OPEN (31 of 39 specification items met, the rest on signoff/pending) and
took 3,830 s of wall time on 8 cores, over the hour that the project holds CI to (see
section 4 and the ci_time row of signoff/pending). Every run is one ngspice transient,
whose devices are silent, so a bit count proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 256 | 256 | 272 | 256 |
| eye width at the sampler input, lane | UI | 0.918 | 0.883 | 0.953 | 0.879 |
| eye height about VREF, lane | mV | 1164 | 1105 | 1244 | 1108 |
| energy per bit (receiver and victim driver), lane | pJ | 5.85 | 5.12 | 6.64 | 5.07 |
| eye width, model | UI | 0.956 | 0.942 | 0.978 | 0.940 |
| model against lane eye width | % | 4.12 | 6.62 | 2.59 | 6.92 |
| D0 offset from the E votes, lane | codes | 0.76 | 0.82 | 0.29 | 1.78 |
| D code and L, R offsets from the logic |  | 9, -15, +15 | 1, -15, +14 | 115, -15, +14 | 121, -15, +15 |
| lock from reset, 16 bits, model and logic | words | 1522 | 1445 | 1597 | 1757 |
| centre error under asymmetric jitter, model and logic | codes | 1.512 | 1.309 | 1.639 | 2.977 |
| timing margin, model | ps | 136.4 | 131.7 | 48.7 | 15.2 |
| CPU of the lane bench | s | 5801 | 5060 | 6478 | 2346 |

The lane bench at typical, slow and fast ran the tree sweep of its corner, and at slow
-40 C the rotator bench ran it (3,404 CPU s); the model benches read the sweeps and took
172 to 182 CPU s each. In the sweeps of the same commit, run through `signoff sim` outside
CI, the E clocks sat a mean of +4 to +7 ps off the middle of their D pair at slow, +18 ps
at slow -40 C and -17 to -21 ps at fast, where the CI run of 181bdbe had +20 to +23, +68
to +70 and -36 to -38 ps: the E mixers are now their own cell, edge_mixer, with tails
sqrt(2) times a D mixer's (doc/failures.rst, note 20). The rotator bench gave 0 reversals
at slow and slow -40 C, worst 16-code windows of 12.44 and 14.11 ps of mean step (limits
9.76 and 14.64 ps; the window means run from 12.04 and 10.38 ps) and 4.15 and 21.87 ps of INL, and a largest reversal of 1.5 and 0.9 ps
when L stepped across code 32 at word rate. The sampler bench gave a resolve time with
25 mV of 343 ps at slow and 355 ps at slow -40 C and an untrimmed offset sigma of 4.43 mV
over 40 fixed-seed samples at slow. The logic bench passed its ten cases at the ideal
clock path, the reset test found 0 unknown outputs, and both faults that CI plants (a
long StrongARM latch, a logic slip) were caught. Two more faults run only with
`--release`, each needing tree sweeps of its own: a rotator unit on the wrong pair and a
typed wire load of 80 fF for 8 fF on a D mixer output; each was run once by hand on a
patched copy through `signoff sim`, outside the fault check, and missed its row (one
reversal at slow and slow -40 C; centring 3.546 codes at typical), as signoff/pending
records.

The asymmetric jitter case of the logic stays a listed miss at typical, fast and slow
-40 C (its check that no word sits more than 2 codes off the centre); at slow it passed.
The model took the 3-sigma clock skews of the 40-sample mismatch run
(model/data/clock_skew.txt), made before the E mixers changed. The plots
doc/channel_loss.png, doc/eye_typical.png and doc/eye_slow.png show the channel's loss and
the first lane segment's eye at typical and slow from the CI run of 181bdbe
(bench/plot_eye.py), before the E mixers changed; the channel's |S21| at 1.28 GHz is
-1.999 dB (bench/channel_check.py), and the driver's output resistance is 40.3 ohm up and
40.2 ohm down at typical (bench/tx_driver_tb.sp).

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

CI took 2,943 s on 8 cores in the run of 7662ef2 and 3,830 s in the run of 2430640
(section 3), whose tree sweeps at typical and fast ran 35,755 and 36,943 time points
against 35,784 and 36,837 in sweeps before the E mixers changed, while the lane
benches' CPU seconds at typical and fast rose by 21 and 18 % against the run of 181bdbe;
why was not found. Its CPU goes mostly to four sweeps of
the clock tree, one a corner, of 2,100 to 3,400 CPU s each against the 8 CPU minutes that
the plan allows all block runs of a corner, and to eight lane segments of 15 to 26 CPU
minutes each. The sweeps run first, 16 passes side by side, and the lane segments after
them, so a machine with half the cores would take about twice as long, near the 120
minutes that CI allows.

The project needs these tools on the machine: ngspice 45, xschem, tclsh 8.6, Icarus
Verilog, Python 3 with NumPy, matplotlib and cocotb, GNU make and flock, and `signoff`, the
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
