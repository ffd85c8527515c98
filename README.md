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
 strobe 4 x 640 MHz, 50 ohm -> cml_buffer x2 -+-> phase_rotator, DTL core 1 and 2 -> clock_mixer (D, E) -> cml_to_cmos -> D0..D3, E0..E3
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
commit c34bb06, on the schematic netlists; no layout is extracted yet. Each lane figure is
from the transistor lane on the codes that the logic found on the model at that corner,
and each model figure from the Python model on that corner's block runs. The lanes at slow
and slow -40 C finished their transients, but the bench then stopped on its own log check,
which counted a second singular-matrix warning inside the operating point's gmin stepping
as unresolved; their figures were read afterwards from the same run folders by
bench/measure.py, and that check is corrected in the next commit. That CI run therefore
ended SIGNOFF FAIL, with its spec check in error, not SIGNOFF OPEN; its two planted faults
were both caught. It took 3,909 s of wall time on 8 cores, over the 60 minutes allowed,
while a mismatch run outside CI used two of the cores for its first 35 minutes. Every run is one ngspice transient, whose devices are silent, so a bit count
proves no error rate.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane |  | 0 | 0 | 0 | 0 |
| bits compared, lane (two segments) |  | 256 | 256 | 272 | 256 |
| eye width at the sampler input, lane | UI | 0.916 | 0.884 | 0.947 | 0.881 |
| eye height about VREF, lane | mV | 1159 | 1104 | 1245 | 1114 |
| energy per bit (receiver and victim driver), lane | pJ | 5.58 | 4.89 | 6.33 | 4.80 |
| eye width, model | UI | 0.956 | 0.942 | 0.978 | 0.940 |
| model against lane eye width | % | 4.4 | 6.6 | 3.2 | 6.7 |
| D0 offset from the E votes, lane | codes | 0.78 | 2.34 (all 29 late) | 0.25 | 1.23 |
| D, L and R codes from the logic |  | 9, 123, 23 | 1, 115, 17 | 116, 101, 3 | 116, 105, 4 |
| lock from reset, 16 bits, model and logic | words | 1584 | not locked (2 bits flagged) | not locked | not locked |
| centre error under asymmetric jitter, model and logic | codes | 2.48 | 2.005 | 3.25 | 5.99 |
| CPU of the lane bench | s | 4530 | 3681 | 4952 | 4041 |

The sampler bench of the same run gave a resolve time with 25 mV of 343 ps at slow and
355 ps at slow -40 C, D retiming margins of 244 and 225 ps, and an untrimmed offset sigma of
4.43 mV over 40 fixed-seed samples at slow (-10.3 to +7.8 mV). The logic bench passed its
ten cases at the ideal clock path with 0 failures, the delay from vote to rot_d was 3 words,
and the reset test found 0 unknown outputs.

Lock, centring and the slow corner's E balance miss their limits on the real clock path
and stand on signoff/pending with the causes found: the E clocks sit 15 to 82 ps late at
the slow corners against the middle of their D pair, the 3-sigma clock skews of the
mismatch run are about twice the budget's, and the eye-tracking loop settles each side
near a 2 % mismatch quantile. The model's budget at slow needs 380 ps of eye against the
368 ps it finds.

The rotator bench over 128 codes (`make rotator`, bench/rotator.tcl) ran outside CI on
the working tree before commit c34bb06: at slow 0 reversals, a worst-window mean step of
12.37 ps and 3.49 ps of INL; at slow -40 C 0 reversals, 10.34 ps and 20.74 ps; the
largest reversal when stepped across code 32 at word rate was 1.5 and 0.9 ps. The
channel's |S21| at 1.28 GHz is -1.999 dB (bench/channel_check.py), and the driver's
output resistance is 40.3 ohm up and 40.2 ohm down at typical (bench/tx_driver_tb.sp).
The plots doc/channel_loss.png, doc/eye_typical.png and doc/eye_slow.png show the
channel's loss and the first lane segment's eye at typical and slow from that CI run.

## 4 Set-up

Two commands do all set-up on a fresh machine of this kind. The first runs the lane at
the typical corner; the second passes the tests.

```
make lane
make test
```

`make lane` netlists every schematic and runs the `lane` bench through `signoff sim` at
the typical corner, about 70 CPU minutes. `make test` runs the tests of the measurement
code, the model and the logic bench's checks. CI (`.ci/run`) installs what it uses, runs
`make test`, netlists every schematic from its source and runs `signoff run` whole on
each configuration in signoff/. `make logic` runs the logic bench alone, `make
reset-test` the reset test, and `make rotator` the rotator bench over 128 codes at slow
and slow -40 C, which CI runs too.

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
