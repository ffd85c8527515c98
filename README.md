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

The figures below were made by `signoff run signoff/apaeyetrack.toml` on the schematic
netlists (no layout is extracted yet), with the D, L and R codes chosen from block runs
in the lane script, not yet by the logic. Every run is one transient of ngspice, whose
devices are silent, so a bit count proves no error rate.

RESULTS_TABLE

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
