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
(bench/clock_sweep.tcl). The Python model (model/) builds the eye, the peak-distortion eye
and the timing and voltage budgets from them. The logic then runs in Icarus under cocotb
with the model closing its loops word by word for the 16 bits (tb/run_corner.py), from
reset with 0.5 UI of skew and under 0.2 UI of asymmetric jitter. The `lane` bench goes on
to the whole transistor lane with the D code the logic found (circular mean of its last
256 D codes) and its final L and R offsets. The lane carries PRBS7 in two segments side
by side, each with its own settling, with both neighbours and the 13 aggressors switching.

The logic bench (tb/run_bench.py) runs the ten cases of the loops around the model at an
ideal clock path, and the Icarus reset test (tb/reset_test.sh) counts unknown outputs
after reset. The sampler bench (bench/sampler.sp) gives the resolve time, the retiming
margins and the untrimmed offset over 40 fixed-seed mismatch samples.

## 3 Results

The results of the CI run are given in the following table once it has ended.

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
and slow -40 C, which is kept out of CI for its run time.

The project needs these tools on the machine: ngspice 45, xschem, tclsh 8.6, Icarus
Verilog, Python 3 with NumPy, matplotlib and cocotb, GNU make, and `signoff`, the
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
