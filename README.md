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
interpolation error, the buffer and gate swings, their lag, and each unit source's
least margin over its saturation voltage (its lowest drain over a settled period at
codes 16 and 48, against the saturation voltage from an operating point), and steps L
across code 32 at word rate in both directions. The DAC bench (bench/dac.tcl) drives
the rotator with pair a balanced and pair b at 20 mV and reads the weight on pair b
over quadrant 0 at DC against the arctangent law, at typical, slow and fast. The
converter bench (bench/converter.tcl) drives cml_to_cmos from a clock_mixer whose swing
the strobe amplitude sets from 0.25 V to the most it reaches at the tree's common mode,
held within 10 mV, and gives its delay change, duty cycle, settling and offset over 40
instances.
The logic bench (tb/run_bench.py) runs the cases of the loops around the model at an
ideal clock path (lock, asymmetric and two-valued jitter, constant data, sparse sides,
clean eye, wrap, word alignment with and without a stall, sign sequence, closed eye on
any bit and on bit 0, drift at one code per 150 words and at the requirement's one per
100 words on the clean eye, under asymmetric jitter and with half the words idle,
asymmetric jitter 1.5 times the specification's, wander, a lost frame word, a lost
marker, restart and the ETL switched off in tracking), measures the delay from a vote to rot_d by injecting single votes
(tb/loop_delay.py), prints the Yosys cell count of a generic synthesis of the group
(tb/logic_size.py), and prints failed_cases with the name of each case that missed.
That count is 59,661 cells, 11,522 of them flip-flops, in the bench run of 468a2fc,
against 64,515 and 11,666 before the D decoder's step logic was shared and the drift
path narrowed; one bit synthesised alone fell from 3,372 to 3,040 cells, and every
case gave the same figures as before.
The Icarus reset test (tb/reset_test.sh) counts unknown outputs after reset and checks
that training ends after the release. The sampler bench (bench/sampler.sp) gives the
resolve time, the retiming margins and the untrimmed offset over 40 fixed-seed mismatch
samples.

## 3 Results

The figures below come from one CI run (`.ci/run` with an empty HOME) on a clean clone of
commit 441dce1, on the schematic netlists; the drawn rotator is checked by DRC, LVS and
its own rotator bench on the extracted netlist, but the lane still simulates the
schematic rotator (signoff/pending, layout). Its models configuration ended SIGNOFF OPEN with every failing item on
signoff/pending and its eight faults caught; its analog configuration ended SIGNOFF
FAIL, because that run's rotator bench listed the tree's undrawn cells, so its one row
counted as measured on the schematic (section 4). With its bench listing only the drawn
rotator, that configuration then ran alone (`signoff run signoff/phase_rotator.toml` at
1222e47) and ended SIGNOFF PASS: zero DRC errors, an LVS match, 17,358 um2 of area,
1,483 fF of extracted wiring capacitance and 17.1 ps of INL on the extracted rotator
against 65 ps, with its layout fault caught. Each lane figure is
from the transistor lane on the codes that the logic found on the model at that corner,
each model figure from the Python model and the logic in Icarus on that corner's own
block runs. Every run is one ngspice transient, whose devices are silent, so a bit count
proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 256 | 256 | 256 | 256 |
| eye width at the sampler input, lane | UI | 0.909 | 0.878 | 0.946 | 0.868 |
| eye height about VREF, lane | mV | 1168 | 1114 | 1217 | 1111 |
| energy per bit (receiver and victim driver), lane | pJ | 7.51 | 6.68 | 8.50 | 6.47 |
| model against lane eye width | % | 5.39 | 7.36 | 3.43 | 8.38 |
| D0 offset from the E votes, lane | codes | 0.71 | 0.75 | 1.22 | 0.82 |
| D code and L, R offsets from the logic |  | 119, -16, +13 | 113, -16, +14 | 125, -14, +16 | 116, -15, +15 |
| lock from reset, 16 bits, model and logic | words | 1471 | 1755 | 1412 | 1646 |
| centre error under asymmetric jitter, model and logic | codes | 1.501 | 2.118 | 1.412 | 2.624 |
| 3-sigma skew between two D clocks, 40 samples | ps | 41.7 | 58.7 | 33.4 | 46.2 |
| mean offset of D1 to D3 from their places | ps | 5.57 | 4.92 | 6.18 | 5.85 |
| mean offset of E from the middle of its D pair | ps | 8.30 | 1.73 | 14.18 | 5.90 |
| timing margin, model | ps | 76.0 | 72.5 | 74.7 | 63.1 |
| converter delay change from 0.25 V, fixed common mode | ps | 23.25 | 21.95 | 19.80 | 17.99 |
| converter duty cycle | % | 49.14 | 48.79 | 50.25 | 48.29 |
| DAC weight error on pair b, quadrant 0, DC | % of full scale | 1.48 | 1.25 | 1.58 | |
| CPU of the model bench | s | 1725 | 1675 | 1696 | 1651 |
| CPU of the lane bench | s | 2471 | 2337 | 2719 | 2448 |

The rotator bench gave 0 reversals at slow and slow -40 C, worst 16-code windows of 11.59
and 11.41 ps of mean step (limits 9.76 and 14.64 ps), 7.54 and 10.49 ps of INL, 10.87 and
14.49 ps of INL over quadrants 0 and 1, and a largest reversal of 0.60 and 0.40 ps when L
stepped across code 32 at word rate. Its coarse-sweep interpolation error was 1.075 and
1.005 ps against 1 ps (failure note 55). The bench finds the slices' gates in the
netlist, and they are the rotator's inputs, so their swing ratio is 1 and their lag 0, and the unit sources' least margin over their
saturation voltage was 0.021 and 0.066 V (each unit's in the bench's log), with the strobe
buffers at 0.345 and 0.362 V of swing. The DAC bench read unit 0 over unit 15 as 2.03,
1.85 and 2.14 at typical, slow and fast against the law's 1.91, a static phase error of
6.0, 5.1 and 6.4 ps. With the extracted rotator in all four rotators of the tree (the
analog configuration's rotator bench at slow in the same CI run) the strobe buffers' swing
fell to 0.166 V, the worst 16-code window's mean step to 9.27 ps (below the
specification's 9.76 ps), its INL rose to 17.1 ps, the INL over quadrants 0 and 1 to
52.9 ps and the interpolation error to 1.94 ps, while the least unit margin stayed at
0.015 V. The drawn gate buses (73 to 121 fF each, four rotators on each buffer net) are
the likely cause, which no run has separated yet, so the extracted rotator is not put
into the lane (signoff/pending, layout). The converter settled within 0.44 ns of a phase step at
typical, slow and fast and within 1.16 ns at slow -40 C, where its first edge lands
1.28 ps from the settled place against the bench's 1 ps band; its offset sigma over 40
instances was 1.40 to 2.16 mV. The logic bench ran 18 cases with one miss (wander,
failure note 46) and the reset test found 0 unknown outputs. The rows that the run
missed, and the parts not built, are on signoff/pending with their reasons. The rotator's
INL over all 128 codes before and after its rebuild is in failure note 57, and the
crossed corners are in doc/crossed_corners.rst (from the rotator before).

The plots doc/channel_loss.png, doc/eye_typical.png and doc/eye_slow.png show the
channel's loss and the first lane segment's eye at typical and slow from the CI run of
181bdbe (bench/plot_eye.py), before the E mixers and the converter changed; the channel's
|S21| at 1.28 GHz is -1.999 dB (bench/channel_check.py), and the driver's output
resistance is 40.3 ohm up and 40.2 ohm down at typical (bench/tx_driver_tb.sp, with the
pad loaded by ten sampler inputs, `signoff sim` at 4610d19).

## 4 Set-up

Two commands do all set-up on a fresh machine of this kind. The first runs the lane at
the typical corner; the second passes the tests.

```
make lane
make test
```

`make lane` netlists every schematic and runs the `lane` bench through `signoff sim` at
the typical corner, about 41 CPU minutes (2,471 CPU s at typical in the CI run of
441dce1). `make test` runs the tests of the measurement code, the model and the logic
bench's checks. CI (`.ci/run`) installs what it uses, runs `make test`, netlists every
schematic from its source, runs `signoff run` whole on each configuration in signoff/,
and ends with the sum of the CPU seconds that the bench runs printed. `make logic` runs
the logic bench alone, `make reset-test` the reset test, `make rotator` the rotator
bench over codes 0 to 64 at slow and slow -40 C, and `make converter` the converter
bench at slow; CI runs both benches too. `make layout` draws the rotator with Magic
(layout/phase_rotator.tcl) into build/layout, and `make rotator-inl` sweeps the L
rotator over all 128 codes at the four corners (bench/sweeps/sweeps.toml, outside CI).

CI took 3,901 s of wall time on 8 cores in the run of 441dce1 (section 3), over the hour
that the project holds it to and far over the 30 minutes it aims at, and its bench runs
printed 25,461 CPU s in all. The table below prices that run bench by bench; the flow,
IBIS and the extracted rotator in the lane are not in it yet.

| Run | CPU s each | Runs | CPU s |
|---|---|---|---|
| model bench (block runs, 40 + 40 samples, model, logic) | 1,651 to 1,725 | 4 | 6,747 |
| lane bench (the same less the samples, then two lane segments of 166 UI) | 2,337 to 2,719 | 4 | 9,976 |
| rotator bench, schematic, slow and slow -40 C | 1,926 and 2,036 | 2 | 3,962 |
| rotator bench, extracted rotator, slow (analog configuration) | 2,161 | 1 | 2,161 |
| converter bench | 61 to 67 | 4 | 254 |
| DAC bench | 45 to 52 | 3 | 146 |
| logic bench and reset test | 440 | 1 | 440 |
| faults: mixer load (model bench at slow -40 C), rotator unit (DAC bench), five logic | | 9 | 1,775 |

The lane segments started 32 minutes in, after the block runs of all the benches that
share the machine, and the models configuration's faults took 538 s after its benches;
the analog configuration ran for about 8 minutes after that. The extracted rotator's
configuration was then changed so that its bench lists only the drawn cell (section 3)
and run alone, not in a second CI run. A machine with fewer cores takes longer in
proportion (signoff/pending, ci_time and block_run_cpu).

The project needs these tools on the machine: ngspice 45, xschem, Magic, tclsh 8.6, Icarus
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
| layout/ | Magic script of the rotator and the KLayout script of its picture |
| signoff/ | the configurations, the locked limits copies and the pending list |
| doc/ | design review, failure notes, register map, crossed corners and plots |
| tests/ | tests of the measurement, model and bench code, cases/, faults/ |
