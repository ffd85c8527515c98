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

The retimers hand each bit's samples to the logic as given in the following table.
ck320 and ck160 from the bit's divider drive clk320_i and clk160_i directly, and bits
are numbered in the word that word_now takes at a rising edge of ck160, bit 0 sent
first. Each input is read half a clock period away from the edge on which it changes.

| Retimer output | Logic input | Changes on | Holds at the rising edge of ck160 | Read by rx_bit at the rising edge of clk160 |
|---|---|---|---|---|
| q0 to q7 | d_half[7:0] | falling edge of ck320 | bits 8 to 15 (bits 0 to 7 at the rising edge of ck320 before it) | word_now, the phase detector (bits 8 to 12), the eye tracker (bits 8 and 9); first_half takes bits 0 to 7 at the rising edge of clk320 |
| qe0 to qe3 | e[3:0] | falling edge of ck160 | E between bits 8 and 9, 9 and 10, 10 and 11, 11 and 12 | the phase detector, against d_half[4:0] |
| ql, qr | l, r | falling edge of ck160 | L and R of bit 8 | the eye tracker, against d_half[0], with first_half[7] (bit 7) and d_half[1] (bit 9) for the transitions |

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
its own settling, with both neighbours and the 13 aggressors switching. On its waveforms
bench/pairing.py reads q, qe, ql and qr at the edges where rx_bit reads them, finds
the offset from the D bits that rx_bit compares each E, L and R sample with to the
nearest bits that no read contradicts, and gives the least setup and hold time of
every input about its read edge.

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
ideal clock path, with d_half, e, l and r changing 290 ps after the edges given in
section 1 and holding the samples given there (lock, asymmetric and two-valued jitter, constant data, sparse sides,
clean eye, wrap, word alignment with and without a stall, sign sequence, closed eye on
any bit and on bit 0, drift at one code per 150 words and at the requirement's one per
100 words on the clean eye, under asymmetric jitter and with half the words idle,
asymmetric jitter 1.5 times the specification's, wander, a lost frame word, a lost
marker, restart and the ETL switched off in tracking), measures the delay from a vote to rot_d by injecting single votes
(tb/loop_delay.py), prints the Yosys cell count of a generic synthesis of the group
(tb/logic_size.py), and prints failed_cases with the name of each case that missed.
That count is 69,248 cells, 11,522 of them flip-flops, in the CI run of a3a7cf6, where the DTL filter works out its next state for each of the three votes,
so that the vote from the rising edge only selects one (about 600 cells a bit). It
was 59,661 in the CI run of 0073ae4, and 64,515 before the D decoder's step logic was
shared and the drift path narrowed.
The Icarus reset test (tb/reset_test.sh) counts unknown outputs after reset and checks
that training ends after the release. The sampler bench (bench/sampler.sp) gives the
resolve time, the retiming margins and the untrimmed offset over 40 fixed-seed mismatch
samples.

## 3 Results

The figures below come from one CI run (`.ci/run` with an empty HOME) on a clean clone of
commit a3a7cf6. Every bench simulates the drawn rotator's extracted netlist (Magic,
capacitance only) in all four rotators of the tree, and every other cell from its
schematic netlist. The models configuration ended SIGNOFF OPEN with every failing item on
signoff/pending and its nine faults caught. The analog configuration, which runs the
kit's DRC, LVS and extraction on the rotator, ended SIGNOFF PASS: zero DRC errors, an LVS
match, 17,358 um2 of area, 1,480 fF of extracted wiring capacitance (each gate bus 73 to
121 fF, each output 75 fF, failure notes 58 and 59) and 8.86 ps of INL at slow against
65 ps, with its layout fault caught. Each lane figure is
from the transistor lane on the codes that the logic found on the model at that corner,
each model figure from the Python model and the logic in Icarus on that corner's own
block runs. Every run is one ngspice transient, whose devices are silent, so a bit count
proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 256 | 256 | 256 | 256 |
| eye width at the sampler input, lane | UI | 0.909 | 0.878 | 0.947 | 0.867 |
| eye height about VREF, lane | mV | 1165 | 1111 | 1219 | 1109 |
| energy per bit (receiver and victim driver), lane | pJ | 8.58 | 7.69 | 9.67 | 7.38 |
| model against lane eye width | % | 5.33 | 7.39 | 3.36 | 8.49 |
| D0 offset from the E votes, lane | codes | 0.67 | 0.74 | 0.41 | 0.48 |
| E and L, R offset from the D bits that rx_bit compares them with, lane | bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| least setup and hold of the logic's inputs about their read edges, lane | ps | 1274, 1820 | 1157, 1930 | 1350, 1756 | 1167, 1912 |
| D code and L, R offsets from the logic |  | 119, -14, +15 | 113, -15, +14 | 124, -13, +16 | 116, -14, +15 |
| lock from reset, 16 bits, model and logic | words | 1419 | 1689 | 1423 | 1625 |
| centre error under asymmetric jitter, model and logic | codes | 1.701 | 2.126 | 2.306 | 2.107 |
| 3-sigma skew between two D clocks, 40 samples | ps | 44.9 | 64.0 | 35.6 | 52.3 |
| mean offset of D1 to D3 from their places | ps | 1.66 | 1.72 | 2.21 | 1.98 |
| mean offset of E from the middle of its D pair | ps | 8.17 | 0.88 | 14.77 | 6.73 |
| timing margin, model | ps | 77.9 | 53.4 | 77.7 | 29.0 |
| converter delay change from 0.25 V, fixed common mode | ps | 24.07 | 23.34 | 19.99 | 20.45 |
| converter duty cycle | % | 49.06 | 48.67 | 50.25 | 48.20 |
| DAC weight error on pair b, quadrant 0, DC | % of full scale | 1.49 | 1.41 | 1.34 | |
| CPU of the model bench | s | 1600 | 1546 | 1725 | 1598 |
| CPU of the lane bench | s | 2417 | 2306 | 2668 | 2331 |

The drawn rotator's own figures come from the analog configuration in the same CI run,
on the extracted layout, and are given in the following table.

| Figure | Unit | Value |
|---|---|---|
| area of the drawn rotator | um2 | 17,358 |
| extracted wiring capacitance, all nets | fF | 1,480 |
| DRC errors, kit deck |  | 0 |
| LVS |  | match |
| INL at slow (the locked row of that configuration) | ps | 8.86 |

The rotator bench, on the extracted rotator, gave 0 reversals at slow and slow -40 C,
worst 16-code windows of 11.43 and 11.43 ps of mean step (limits 9.76 and 14.64 ps), 8.86
and 10.06 ps of INL, 12.53 and 14.52 ps of INL over quadrants 0 and 1, and a largest
reversal of 0.70 ps when L stepped across code 32 at word rate. Its coarse-sweep
interpolation error was 1.645 and 1.281 ps against 1 ps (failure notes 55 and 59). The
bench finds the slices' gates in the netlist, and they are the rotator's inputs, so their
swing ratio is 1 and their lag 0, and the unit sources' least margin over their
saturation voltage was 0.022 and 0.070 V (each unit's in the bench's log). The strobe
buffers, now 1.8 mA each for the drawn gate buses, swing 0.336 and 0.346 V on the a and b
pairs at slow, and the 90 degree strobe reaches the L rotator 389.3 ps after the 0
degree one (390.6 ps ideal), with a MIM across each rotator's a pair evening the two
buffers' loads (failure note 59). The DAC bench, on the extracted rotator, read unit 0 over unit
15 as 1.94, 1.73 and 2.09 at typical, slow and fast against the law's 1.91, a static
phase error of 6.3, 6.0 and 5.6 ps. The converter settled within 0.44 ns of a phase step at
typical, slow and fast and within 1.16 ns at slow -40 C, where its first edge lands
1.28 ps from the settled place against the bench's 1 ps band; its offset sigma over 40
instances was 1.40 to 2.16 mV. The logic bench ran 23 cases with six listed misses (wander,
failure note 46, the three drift cases at one code per 100 words, failure note 60, and
two_valued_jitter and constant_data, which pass at seeds 2 and 3, failure note 61), and
the reset test found 0 unknown outputs. With the logic reading the retimers' samples at
the rising edge (failure note 61) the centre error under asymmetric jitter meets the
specification's 2 codes at typical and misses it at slow, fast and slow -40 C. The rows that the run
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

CI took 3,412 s of wall time on 8 cores in the run of a3a7cf6 (section 3), within the hour
that the project holds it to but close to it, and over the 30 minutes it aims at; its
29 bench runs printed 24,814 CPU s in all. The table below prices that run bench by bench;
the flow and IBIS are not in it yet.

| Run | CPU s each | Runs | CPU s |
|---|---|---|---|
| model bench (block runs, 40 + 40 samples, model, logic) | 1,546 to 1,725 | 4 | 6,469 |
| lane bench (the same less the samples, then two lane segments of 166 UI) | 2,306 to 2,668 | 4 | 9,722 |
| rotator bench, extracted rotator, slow and slow -40 C | 1,832 and 1,855 | 2 | 3,687 |
| rotator bench, analog configuration, slow | 1,952 | 1 | 1,952 |
| converter bench | 56 to 58 | 4 | 229 |
| DAC bench | 50 to 55 | 3 | 154 |
| logic bench and reset test | 775 | 1 | 775 |
| faults: mixer load (model bench at slow -40 C), rotator unit (DAC bench), six logic, layout swap (LVS) | | 10 | 1,824 |

The models configuration's benches took 2,789 s and its faults 590 s after them; the
analog configuration ran beside those faults. Every bench is CPU-bound on the shared
machine, so a machine with fewer cores takes longer in proportion (signoff/pending,
ci_time and block_run_cpu).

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
