# apaeyetrack

apaeyetrack is the read-data receiver of one pin of a stacked-DRAM controller PHY on
IHP SG13G2 1.2 V CMOS. Data arrives at 2.56 Gb/s (UI 390.6 ps) over a 3 mm interposer
line from an unterminated inverter driver on the DRAM base die. The receiver is quarter
rate. Four 640 MHz strobe phases are buffered in CML as near sine waves and steered by
three CML quadrature phase rotators in steps of 1/32 UI. The data-tracking rotator sets
the four data clocks D0 to D3, fixed half-weight mixers between adjacent data clocks give
the four edge clocks E0 to E3, and the L and R rotators each give one eye-monitoring
clock on the phase of D0. Ten StrongARM samplers compare the pad with VREF, and kit
flip-flops retime their decisions to 320 and 160 MHz for the logic. A bang-bang
data-tracking loop follows the data edges, and an independently controlled eye-tracking
loop finds the eye's left and right limits and centres the data clock between them
(Song and Kwon, "Clock- and Data-Recovery Circuit With Independently Controlled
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
```

## 2 Results

The figures in the following table come from the `lane` bench of the CI run
(`.ci/run`, `signoff run signoff/apaeyetrack.toml`) on a clean clone of commit aa3fefc,
on the schematic netlists (no layout is extracted yet). The D, L and R codes were chosen
from block runs in the lane script, not yet by the logic. The lane carries PRBS7 with both
neighbours and the 13 aggressors switching. Every run is one transient of ngspice, whose
devices are silent, so a bit count proves no error rate. A corner marked "not finished"
was still running when this table was written.

| Figure | Unit | typical | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| PRBS7 bit errors |  | not finished | 0 | not finished | not finished |
| bits compared |  | not finished | 264 | not finished | not finished |
| eye width at the sampler input | UI | not finished | 0.884565 | not finished | not finished |
| eye height about VREF | mV | not finished | 1107.98 | not finished | not finished |
| energy per bit (receiver and victim driver) | pJ | not finished | 4.8798 | not finished | not finished |
| D0 offset from the E balance | codes | not finished | 2.30298 | not finished | not finished |
| E balance, (late - early)/(late + early) |  | not finished | 1 | not finished | not finished |
| L mismatches against D0 |  | not finished | 0 | not finished | not finished |
| R mismatches against D0 |  | not finished | 0 | not finished | not finished |
| held cycles compared |  | not finished | 16 | not finished | not finished |
| D code from block runs |  | 10 | 98 | 115 | 89 |
| L offset | codes | -12 | -12 | -13 | -12 |
| R offset | codes | 12 | 12 | 13 | 12 |
| data crossing spread, block run | ps | 26.3 | 36.6 | 14.1 | 37.0 |
| sampler decision after its clock, block run | ps | 19.0 | 28.8 | 9.3 | 48.3 |
| smallest clock step over 128 codes, block run | ps | 7.80 | 9.30 | 7.10 | 3.70 |
| largest clock step over 128 codes, block run | ps | 16.00 | 14.90 | 15.90 | 16.20 |
| L to D skew at equal codes, block run | ps | 3.30 | 2.60 | 3.80 | 4.40 |
| R to L skew at equal codes, block run | ps | 1.10 | 0.90 | 1.70 | 1.20 |

The channel's |S21| at 1.28 GHz is -1.999 dB by ac and by the FFT of a pulse through the
same deck (bench/channel_check.py, typical, no corner bears on it). The driver's output
resistance is 40.3 ohm up and 40.2 ohm down at typical (bench/tx_driver_tb.sp).
doc/channel_loss.png shows the channel's loss. The plot of the typical eye waits for the typical lane of that run.

## 3 Set-up

Two commands do all set-up on a fresh machine of this kind. The first runs the lane at
the typical corner; the second passes the tests.

```
make lane
make test
```

`make lane` netlists every schematic and runs the `lane` bench through `signoff sim` at
the typical corner (about 40 CPU minutes). `make test` runs the tests of the measurement
code. CI (`.ci/run`) installs what it uses, runs `make test`, netlists every schematic
from its source and runs `signoff run` whole on each configuration in signoff/.

The project needs these tools on the machine: ngspice 45, xschem, tclsh 8.6, Python 3
with NumPy, GNU make, and `signoff`, the sign-off command of this machine, which
judges every figure against the locked limits. Only the verdict SIGNOFF PASS, the last
line of `signoff run`, is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, the list of the specification's rows and parts that are not met or not
built yet.

## 4 Files

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells/ | one cell list per block, the xschem schematic and symbol made from it by cells/assemble.tcl, and the lane top |
| bench/ | channel, pads, supply grid, strobe and references, PRBS source, lane script, measurement code, block decks |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review, failure notes and plots |
| tests/ | tests of the measurement code, cases/ and fixtures/ |
