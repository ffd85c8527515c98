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
over quadrant 0 at DC against the arctangent law, at every corner. The converter bench
(bench/converter.tcl) drives cml_to_cmos from a clock_mixer over 0.25 to 0.45 V of
swing and gives its delay change, duty cycle, settling and offset over 40 instances.
The logic bench (tb/run_bench.py) runs the cases of the loops around the model at an
ideal clock path (lock, asymmetric and two-valued jitter, constant data, sparse sides,
clean eye, wrap, word alignment with and without a stall, sign sequence, closed eye on
any bit and on bit 0, drift, wander, a lost frame word, restart and the ETL switched
off in tracking), measures the delay from a vote to rot_d by injecting single votes
(tb/loop_delay.py), prints the Yosys cell count of a generic synthesis of the group
(tb/logic_size.py), and prints failed_cases with the name of each case that missed.
The Icarus reset test (tb/reset_test.sh) counts unknown outputs after reset and checks
that training ends after the release. The sampler bench (bench/sampler.sp) gives the
resolve time, the retiming margins and the untrimmed offset over 40 fixed-seed mismatch
samples.

## 3 Results

The figures below come from one CI run (`.ci/run` with an empty HOME) on a clean clone of
commit d8968a9, on the schematic netlists; no layout is extracted yet. It ended SIGNOFF
OPEN, with every failing item on signoff/pending, and its four faults were caught. Each
lane figure is from the transistor lane on the codes that the logic found on the model at
that corner, each model figure from the Python model and the logic in Icarus on that
corner's own block runs. Every run is one ngspice transient, whose devices are silent, so
a bit count proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 272 | 264 | 272 | 272 |
| eye width at the sampler input, lane | UI | 0.910 | 0.875 | 0.946 | 0.868 |
| eye height about VREF, lane | mV | 1175 | 1105 | 1214 | 1111 |
| energy per bit (receiver and victim driver), lane | pJ | 7.10 | 6.25 | 7.99 | 6.20 |
| model against lane eye width | % | 5.24 | 7.80 | 3.46 | 8.39 |
| D0 offset from the E votes, lane | codes | 1.69 | 0.64 | 1.23 | 0.81 |
| D code and L, R offsets from the logic |  | 119, -14, +16 | 14, -14, +14 | 125, -15, +15 | 115, -15, +14 |
| lock from reset, 16 bits, model and logic | words | 1617 | 1528 | 1430 | 1504 |
| centre error under asymmetric jitter, model and logic | codes | 1.422 | 1.470 | 2.475 | 1.993 |
| 3-sigma skew between two D clocks, 40 samples | ps | 48.6 | 76.2 | 38.9 | 54.6 |
| mean offset of D1 to D3 from their places | ps | 6.15 | 4.41 | 8.03 | 6.18 |
| mean offset of E from the middle of its D pair | ps | 5.16 | 3.57 | 8.47 | 2.66 |
| timing margin, model | ps | 81.6 | 46.8 | 53.5 | 56.0 |
| converter delay change over 0.25 to 0.45 V | ps | 5.34 | 17.59 | 3.44 | 3.71 |
| converter duty cycle | % | 49.12 | 48.93 | 50.73 | 48.13 |
| CPU of the model bench | s | 1485 | 1450 | 1554 | 1508 |
| CPU of the lane bench | s | 2717 | 2539 | 3213 | 2782 |

The rotator bench gave 0 reversals at slow and slow -40 C, worst 16-code windows of 12.53
and 12.97 ps of mean step (limits 9.76 and 14.64 ps), 4.46 and 9.05 ps of INL, 5.14 and
11.95 ps of INL over quadrants 0 and 1, and a largest reversal of 2.95 and 2.04 ps when L
stepped across code 32 at word rate. Its coarse-sweep interpolation error was 0.887 and
0.927 ps against 1 ps, the L rotator's gate swing 0.942 and 0.887 of the strobe buffer's,
44.7 and 45.0 ps late, and its lowest unit source drain 0.068 and 0.044 V. The converter
settled within 0.45 ns of a phase step at every corner, with an offset sigma of 1.40 to
2.17 mV over 40 instances. The logic bench passed its ten cases of that time at the
ideal clock path and the reset test found 0 unknown outputs. The D0 offset from the E votes at slow fell
from 2.39 codes in the CI run of b9c98fd to 0.64 codes because the logic on the model
now places D two codes earlier there (14 against 16), after the aggressor copies and the
tree sweep changed (failure notes 31 and 36); the circuit did not change. The rows that
the run missed, and the parts not built, are on signoff/pending with their reasons. The
crossed corners are in doc/crossed_corners.rst.

A later CI run on a clean clone of 0aed887, with the logic of the drift and frame
repairs, took 3,078 s and ended SIGNOFF FAIL: both lane segments at slow -40 C found no
operating point (failure note 48), and every other failing item was on signoff/pending.
In that run the logic bench ran 18 cases with one miss (wander, failure note 46), a
vote-to-rot_d delay of 3 words and 64,443 cells in a generic Yosys synthesis of the
group, and the eight faults were caught in 428 s. The lane decks now start with the
180 and 270 degree strobe legs high and their latches held, at the default gmin
(failure note 56); the rotator was rebuilt with its sign in the units' current
steering (failure note 49). No CI has run on these yet.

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
the typical corner, about 45 CPU minutes (2,717 CPU s at typical in the CI run of
d8968a9). `make test` runs the tests of the measurement code, the model and the logic
bench's checks. CI (`.ci/run`) installs what it uses, runs `make test`, netlists every
schematic from its source, runs `signoff run` whole on each configuration in signoff/,
and ends with the sum of the CPU seconds that the bench runs printed. `make logic` runs
the logic bench alone, `make reset-test` the reset test, `make rotator` the rotator
bench over codes 0 to 64 at slow and slow -40 C, and `make converter` the converter
bench at slow; CI runs both benches too. `make layout` draws the rotator with Magic
(layout/phase_rotator.tcl) into build/layout, and `make rotator-inl` sweeps the L
rotator over all 128 codes at the four corners (bench/sweeps/sweeps.toml, outside CI).

CI took 3,534 s of wall time on 8 cores in the run of d8968a9 (section 3), within the
hour that the project holds it to by about a minute and far over the 30 minutes it aims
at. Its bench runs printed 24,377 CPU s in all, the three fault runs that print CPU
included (3,331 CPU s); the sampler deck prints none. All 8 cores stay busy until the
lanes' segments are the only runs left, so the CPU seconds set the time. The four lane
benches took 2,539 to 3,213 CPU s and started their segments 23 to 25 minutes in, the
four model benches 1,450 to 1,554 CPU s and the two rotator benches 1,576 and 1,638, and
the faults ran for 541 s after the benches. A machine with fewer cores takes longer in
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
