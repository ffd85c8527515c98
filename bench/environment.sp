* ============================================================================
* environment.sp : driver side, channel, supplies, strobe and references
* ============================================================================
*
* Included by every lane deck after the corner header, the cell netlists,
* channel.sp and pad_esd.sp. The deck sets {vdd}, {ui}, {tstrobe} and
* {iref_ua}, and drives data_victim_in, data_left_in and data_right_in.
* Defaults are not set here because ngspice keeps the last .param it reads,
* so a default in this file would override a value set before the include.

* ----------------------------------------------------------------------------
* DRAM-side VDDQ and VSSQ
* ----------------------------------------------------------------------------
* The 16 DQ drivers share 8 VDDQ and 8 VSSQ microbumps (20 pH, 30 mohm each,
* with the TSV and die redistribution). VDDQ comes from the package through
* the interposer power mesh (50 pH, 10 mohm). The VSSQ bumps land on the
* interposer ground plane, which is node 0 and the lines' return. 300 pF of
* MOS decoupling sits under the DQ drivers. One all-rising word takes about
* 16 pC, 53 mV of droop on that capacitance before the bumps respond. The
* loop resonates at 1.2 GHz, and the decoupling's 0.3 ohm holds its Q near 1.4.
Vdram        vddq_package  0             {vdd}
Lvddq_mesh   vddq_package  vddq_mesh     50p
Rvddq_mesh   vddq_mesh     vddq_bump     10m
Lvddq_bump   vddq_bump     vddq_die      2.5p        $ 8 bumps in parallel
Rvddq_bump   vddq_die      vddq          3.75m
Lvssq_bump   0             vssq_die      2.5p        $ 8 bumps in parallel
Rvssq_bump   vssq_die      vssq          3.75m
Cdram        vddq          vssq_decap    300p        $ on-die decoupling under the DQ drivers
Rdram        vssq_decap    vssq          0.3         $ decoupling series resistance, damps the 1.2 GHz loop

* ----------------------------------------------------------------------------
* drivers and DRAM-side pads
* ----------------------------------------------------------------------------
Vdrv_victim       vddq      vddq_victim   0          $ victim supply current, into its vddq pin
Vdrv_victim_vssq  vssq_victim  vssq      0          $ victim return current, out of its vssq pin
Xdrv_victim  data_victim_in  txpad        vddq_victim  vssq_victim  tx_driver
Xdrv_left    data_left_in    txpad_left   vddq         vssq         tx_driver
Xdrv_right   data_right_in   txpad_right  vddq         vssq         tx_driver
Xpad_tx_left    txpad_left    vssq   pad_esd
Xpad_tx_victim  txpad         vssq   pad_esd
Xpad_tx_right   txpad_right   vssq   pad_esd

* ----------------------------------------------------------------------------
* 13 other DQ bits as copies of the victim's supply currents
* ----------------------------------------------------------------------------
* Each copy is the victim's VDDQ and VSSQ current, delayed by a whole number
* of UIs in a matched ideal line. The VDDQ copy is taken from the grid into
* ground and the VSSQ copy is put from ground into the grid, as the victim's
* own pad current charges and discharges the line against ground. Delays are
* even and not consecutive: the edges of shifts one UI apart telescope, so a
* run of consecutive shifts would sum to the edges of its two ends. Shifts
* two UI apart carry uncorrelated edges, and the last copy starts 26 UI after
* the victim, which keeps the lane's settling short.
*
* The sensed current passes a 10 ps low-pass before the ideal lines. With the
* raw current, and without rel=10 on the lines, the lines force picosecond
* steps and the transient stops on "timestep too small". The grid, resonant
* at 1.2 GHz, does not see a 16 GHz low-pass.
Hsense_vddq   sense_vddq_raw  0  Vdrv_victim       1          $ 1 V per A
Hsense_vssq   sense_vssq_raw  0  Vdrv_victim_vssq  1          $ 1 V per A
Rsmooth_vddq  sense_vddq_raw  smooth_vddq  1k
Csmooth_vddq  smooth_vddq     0            10f                $ 10 ps
Rsmooth_vssq  sense_vssq_raw  smooth_vssq  1k
Csmooth_vssq  smooth_vssq     0            10f                $ 10 ps
Ebuffer_vddq  sense_vddq      0  smooth_vddq  0  1            $ drives the 13 lines
Ebuffer_vssq  sense_vssq      0  smooth_vssq  0  1            $ drives the 13 lines

Tdelay_vddq01  sense_vddq 0 copy_vddq01 0 z0=50 td={2*ui} rel=10 abs=10
Tdelay_vddq02  sense_vddq 0 copy_vddq02 0 z0=50 td={4*ui} rel=10 abs=10
Tdelay_vddq03  sense_vddq 0 copy_vddq03 0 z0=50 td={6*ui} rel=10 abs=10
Tdelay_vddq04  sense_vddq 0 copy_vddq04 0 z0=50 td={8*ui} rel=10 abs=10
Tdelay_vddq05  sense_vddq 0 copy_vddq05 0 z0=50 td={10*ui} rel=10 abs=10
Tdelay_vddq06  sense_vddq 0 copy_vddq06 0 z0=50 td={12*ui} rel=10 abs=10
Tdelay_vddq07  sense_vddq 0 copy_vddq07 0 z0=50 td={14*ui} rel=10 abs=10
Tdelay_vddq08  sense_vddq 0 copy_vddq08 0 z0=50 td={16*ui} rel=10 abs=10
Tdelay_vddq09  sense_vddq 0 copy_vddq09 0 z0=50 td={18*ui} rel=10 abs=10
Tdelay_vddq10  sense_vddq 0 copy_vddq10 0 z0=50 td={20*ui} rel=10 abs=10
Tdelay_vddq11  sense_vddq 0 copy_vddq11 0 z0=50 td={22*ui} rel=10 abs=10
Tdelay_vddq12  sense_vddq 0 copy_vddq12 0 z0=50 td={24*ui} rel=10 abs=10
Tdelay_vddq13  sense_vddq 0 copy_vddq13 0 z0=50 td={26*ui} rel=10 abs=10
Rmatch_vddq01  copy_vddq01 0 50
Rmatch_vddq02  copy_vddq02 0 50
Rmatch_vddq03  copy_vddq03 0 50
Rmatch_vddq04  copy_vddq04 0 50
Rmatch_vddq05  copy_vddq05 0 50
Rmatch_vddq06  copy_vddq06 0 50
Rmatch_vddq07  copy_vddq07 0 50
Rmatch_vddq08  copy_vddq08 0 50
Rmatch_vddq09  copy_vddq09 0 50
Rmatch_vddq10  copy_vddq10 0 50
Rmatch_vddq11  copy_vddq11 0 50
Rmatch_vddq12  copy_vddq12 0 50
Rmatch_vddq13  copy_vddq13 0 50
Gaggressor_vddq01  vddq 0 copy_vddq01 0 1          $ 1 A per V
Gaggressor_vddq02  vddq 0 copy_vddq02 0 1
Gaggressor_vddq03  vddq 0 copy_vddq03 0 1
Gaggressor_vddq04  vddq 0 copy_vddq04 0 1
Gaggressor_vddq05  vddq 0 copy_vddq05 0 1
Gaggressor_vddq06  vddq 0 copy_vddq06 0 1
Gaggressor_vddq07  vddq 0 copy_vddq07 0 1
Gaggressor_vddq08  vddq 0 copy_vddq08 0 1
Gaggressor_vddq09  vddq 0 copy_vddq09 0 1
Gaggressor_vddq10  vddq 0 copy_vddq10 0 1
Gaggressor_vddq11  vddq 0 copy_vddq11 0 1
Gaggressor_vddq12  vddq 0 copy_vddq12 0 1
Gaggressor_vddq13  vddq 0 copy_vddq13 0 1

Tdelay_vssq01  sense_vssq 0 copy_vssq01 0 z0=50 td={2*ui} rel=10 abs=10
Tdelay_vssq02  sense_vssq 0 copy_vssq02 0 z0=50 td={4*ui} rel=10 abs=10
Tdelay_vssq03  sense_vssq 0 copy_vssq03 0 z0=50 td={6*ui} rel=10 abs=10
Tdelay_vssq04  sense_vssq 0 copy_vssq04 0 z0=50 td={8*ui} rel=10 abs=10
Tdelay_vssq05  sense_vssq 0 copy_vssq05 0 z0=50 td={10*ui} rel=10 abs=10
Tdelay_vssq06  sense_vssq 0 copy_vssq06 0 z0=50 td={12*ui} rel=10 abs=10
Tdelay_vssq07  sense_vssq 0 copy_vssq07 0 z0=50 td={14*ui} rel=10 abs=10
Tdelay_vssq08  sense_vssq 0 copy_vssq08 0 z0=50 td={16*ui} rel=10 abs=10
Tdelay_vssq09  sense_vssq 0 copy_vssq09 0 z0=50 td={18*ui} rel=10 abs=10
Tdelay_vssq10  sense_vssq 0 copy_vssq10 0 z0=50 td={20*ui} rel=10 abs=10
Tdelay_vssq11  sense_vssq 0 copy_vssq11 0 z0=50 td={22*ui} rel=10 abs=10
Tdelay_vssq12  sense_vssq 0 copy_vssq12 0 z0=50 td={24*ui} rel=10 abs=10
Tdelay_vssq13  sense_vssq 0 copy_vssq13 0 z0=50 td={26*ui} rel=10 abs=10
Rmatch_vssq01  copy_vssq01 0 50
Rmatch_vssq02  copy_vssq02 0 50
Rmatch_vssq03  copy_vssq03 0 50
Rmatch_vssq04  copy_vssq04 0 50
Rmatch_vssq05  copy_vssq05 0 50
Rmatch_vssq06  copy_vssq06 0 50
Rmatch_vssq07  copy_vssq07 0 50
Rmatch_vssq08  copy_vssq08 0 50
Rmatch_vssq09  copy_vssq09 0 50
Rmatch_vssq10  copy_vssq10 0 50
Rmatch_vssq11  copy_vssq11 0 50
Rmatch_vssq12  copy_vssq12 0 50
Rmatch_vssq13  copy_vssq13 0 50
Gaggressor_vssq01  0 vssq copy_vssq01 0 1
Gaggressor_vssq02  0 vssq copy_vssq02 0 1
Gaggressor_vssq03  0 vssq copy_vssq03 0 1
Gaggressor_vssq04  0 vssq copy_vssq04 0 1
Gaggressor_vssq05  0 vssq copy_vssq05 0 1
Gaggressor_vssq06  0 vssq copy_vssq06 0 1
Gaggressor_vssq07  0 vssq copy_vssq07 0 1
Gaggressor_vssq08  0 vssq copy_vssq08 0 1
Gaggressor_vssq09  0 vssq copy_vssq09 0 1
Gaggressor_vssq10  0 vssq copy_vssq10 0 1
Gaggressor_vssq11  0 vssq copy_vssq11 0 1
Gaggressor_vssq12  0 vssq copy_vssq12 0 1
Gaggressor_vssq13  0 vssq copy_vssq13 0 1

* ----------------------------------------------------------------------------
* interposer lines and receiver-side pads
* ----------------------------------------------------------------------------
Xline  txpad_left  txpad  txpad_right  rxpad_left  rxpad  rxpad_right  0  channel
Xpad_rx_left    rxpad_left    vss_rx  pad_esd
Xpad_rx_victim  rxpad         vss_rx  pad_esd
Xpad_rx_right   rxpad_right   vss_rx  pad_esd

* ----------------------------------------------------------------------------
* receiver supply
* ----------------------------------------------------------------------------
* Two VDD and two VSS bumps for the bit's receiver (10 pH, 15 mohm a rail),
* VDD with its share of the interposer power mesh (50 pH, 10 mohm). 100 pF
* of on-die decoupling with 0.5 ohm puts the loop at 1.9 GHz with a Q near 1.5.
Vrx          vdd_rx_package  0            {vdd}
Lvdd_rx_mesh vdd_rx_package  vdd_rx_mesh  50p
Rvdd_rx_mesh vdd_rx_mesh     vdd_rx_bump  10m
Lvdd_rx_bump vdd_rx_bump     vdd_rx_die   10p         $ 2 bumps in parallel
Rvdd_rx_bump vdd_rx_die      vdd_rx       15m
Lvss_rx_bump 0               vss_rx_die   10p         $ 2 bumps in parallel
Rvss_rx_bump vss_rx_die      vss_rx       15m
Crx          vdd_rx          vss_rx_decap 100p      $ on-die decoupling of the receiver
Rrx          vss_rx_decap    vss_rx       0.5       $ decoupling series resistance

* ----------------------------------------------------------------------------
* strobe, four phases 1 UI apart
* ----------------------------------------------------------------------------
.include strobe.sp

* ----------------------------------------------------------------------------
* VREF and bias reference
* ----------------------------------------------------------------------------
Vvref        vref_source  0       {vdd/2}
Rvref        vref_source  vref    1k
Cvref        vref         vss_rx  2p               $ on the receiver die, so vref follows vss_rx above 80 MHz
Iref         vdd_rx       iref    {iref_ua*1u}     $ into the bias_gen input
