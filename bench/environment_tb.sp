environment_tb
* ============================================================================
* environment_tb.sp : driver side, channel and supplies without a receiver
* ============================================================================

* typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2

.param ui=390.625p tstrobe=0 iref_ua=50

.include ../build/netlists/tx_driver.spice
.include channel.sp
.include pad_esd.sp
.include environment.sp

* ----------------------------------------------------------------------------
* PRBS7 data, 72 bits
* ----------------------------------------------------------------------------
* Written by prbs7_source in prbs.tcl: victim seed 1, left 37, right 91,
* 30 ps edges centred on the bit boundaries, no delay.
* PRBS7 seed 1, 72 bits
Vvictim data_victim_in_source 0 pwl( 0.0000p 0 1938.1250p 0 1968.1250p {vdd} 2719.3750p {vdd}
+ 2749.3750p 0 4281.8750p 0 4311.8750p {vdd} 4672.5000p {vdd}
+ 4702.5000p 0 5063.1250p 0 5093.1250p {vdd} 5453.7500p {vdd}
+ 5483.7500p 0 6625.6250p 0 6655.6250p {vdd} 8188.1250p {vdd}
+ 8218.1250p 0 8969.3750p 0 8999.3750p {vdd} 9360.0000p {vdd}
+ 9390.0000p 0 10531.8750p 0 10561.8750p {vdd} 10922.5000p {vdd}
+ 10952.5000p 0 11313.1250p 0 11343.1250p {vdd} 12094.3750p {vdd}
+ 12124.3750p 0 12875.6250p 0 12905.6250p {vdd} 14047.5000p {vdd}
+ 14077.5000p 0 14438.1250p 0 14468.1250p {vdd} 14828.7500p {vdd}
+ 14858.7500p 0 15219.3750p 0 15249.3750p {vdd} 15610.0000p {vdd}
+ 15640.0000p 0 16391.2500p 0 16421.2500p {vdd} 18344.3750p {vdd}
+ 18374.3750p 0 18735.0000p 0 18765.0000p {vdd} 19125.6250p {vdd}
+ 19155.6250p 0 20688.1250p 0 20718.1250p {vdd} 21860.0000p {vdd}
+ 21890.0000p 0 23031.8750p 0 23061.8750p {vdd} 23422.5000p {vdd}
+ 23452.5000p 0 24203.7500p 0 24233.7500p {vdd} 24594.3750p {vdd}
+ 24624.3750p 0 25375.6250p 0 25405.6250p {vdd} 26156.8750p {vdd}
+ 26186.8750p 0 26547.5000p 0 26577.5000p {vdd} 27328.7500p {vdd}
+ 27358.7500p 0 27719.3750p 0 27749.3750p {vdd} )
Rvictim data_victim_in_source data_victim_in 25
* PRBS7 seed 37, 72 bits
Vleft data_left_in_source 0 pwl( 0.0000p {vdd} 766.2500p {vdd} 796.2500p 0 1156.8750p 0
+ 1186.8750p {vdd} 2328.7500p {vdd} 2358.7500p 0 3110.0000p 0
+ 3140.0000p {vdd} 3891.2500p {vdd} 3921.2500p 0 4672.5000p 0
+ 4702.5000p {vdd} 5063.1250p {vdd} 5093.1250p 0 5453.7500p 0
+ 5483.7500p {vdd} 5844.3750p {vdd} 5874.3750p 0 6235.0000p 0
+ 6265.0000p {vdd} 6625.6250p {vdd} 6655.6250p 0 7016.2500p 0
+ 7046.2500p {vdd} 9750.6250p {vdd} 9780.6250p 0 12094.3750p 0
+ 12124.3750p {vdd} 12485.0000p {vdd} 12515.0000p 0 14438.1250p 0
+ 14468.1250p {vdd} 15219.3750p {vdd} 15249.3750p 0 16781.8750p 0
+ 16811.8750p {vdd} 17172.5000p {vdd} 17202.5000p 0 17563.1250p 0
+ 17593.1250p {vdd} 17953.7500p {vdd} 17983.7500p 0 19125.6250p 0
+ 19155.6250p {vdd} 20688.1250p {vdd} 20718.1250p 0 21469.3750p 0
+ 21499.3750p {vdd} 21860.0000p {vdd} 21890.0000p 0 23031.8750p 0
+ 23061.8750p {vdd} 23422.5000p {vdd} 23452.5000p 0 23813.1250p 0
+ 23843.1250p {vdd} 24594.3750p {vdd} 24624.3750p 0 25375.6250p 0
+ 25405.6250p {vdd} 26547.5000p {vdd} 26577.5000p 0 26938.1250p 0
+ 26968.1250p {vdd} 27328.7500p {vdd} 27358.7500p 0 27719.3750p 0
+ 27749.3750p {vdd} )
Rleft data_left_in_source data_left_in 25
* PRBS7 seed 91, 72 bits
Vright data_right_in_source 0 pwl( 0.0000p {vdd} 766.2500p {vdd} 796.2500p 0 1156.8750p 0
+ 1186.8750p {vdd} 1938.1250p {vdd} 1968.1250p 0 3110.0000p 0
+ 3140.0000p {vdd} 3891.2500p {vdd} 3921.2500p 0 4281.8750p 0
+ 4311.8750p {vdd} 4672.5000p {vdd} 4702.5000p 0 5453.7500p 0
+ 5483.7500p {vdd} 5844.3750p {vdd} 5874.3750p 0 6235.0000p 0
+ 6265.0000p {vdd} 7406.8750p {vdd} 7436.8750p 0 7797.5000p 0
+ 7827.5000p {vdd} 8969.3750p {vdd} 8999.3750p 0 9750.6250p 0
+ 9780.6250p {vdd} 10531.8750p {vdd} 10561.8750p 0 11313.1250p 0
+ 11343.1250p {vdd} 11703.7500p {vdd} 11733.7500p 0 12094.3750p 0
+ 12124.3750p {vdd} 12485.0000p {vdd} 12515.0000p 0 12875.6250p 0
+ 12905.6250p {vdd} 13266.2500p {vdd} 13296.2500p 0 13656.8750p 0
+ 13686.8750p {vdd} 16391.2500p {vdd} 16421.2500p 0 18735.0000p 0
+ 18765.0000p {vdd} 19125.6250p {vdd} 19155.6250p 0 21078.7500p 0
+ 21108.7500p {vdd} 21860.0000p {vdd} 21890.0000p 0 23422.5000p 0
+ 23452.5000p {vdd} 23813.1250p {vdd} 23843.1250p 0 24203.7500p 0
+ 24233.7500p {vdd} 24594.3750p {vdd} 24624.3750p 0 25766.2500p 0
+ 25796.2500p {vdd} 27328.7500p {vdd} 27358.7500p 0 )
Rright data_right_in_source data_right_in 25

* ----------------------------------------------------------------------------
* receiver stand-ins, bench only
* ----------------------------------------------------------------------------
* These stand in for the receiver in this deck alone. A lane deck connects
* the real receiver to the same nodes instead.
Cstandin_rxpad   rxpad   vss_rx  30f               $ sampler inputs and wiring
Rstandin_supply  vdd_rx  vss_rx  80                $ 15 mA, the receiver's mean current
Cstandin_s0      s0      vss_rx  20f               $ CML buffer input
Cstandin_s90     s90     vss_rx  20f
Cstandin_s180    s180    vss_rx  20f
Cstandin_s270    s270    vss_rx  20f
Rstandin_iref    iref    vss_rx  10k               $ bias_gen input, 0.5 V at 50 uA
Cstandin_vref    vref    vss_rx  50f               $ ten sampler reference inputs

.control
* one bit beyond the last, so the last bit's centre reaches rxpad
tran 1p 28.515625n 0 5p
rusage trantime tranpoints rejected
linearize

* bit grid, same numbers as the parameters above; measured bits start
* once the longest aggressor copy (34 UI) runs
let ui    = 390.625e-12
let step  = 1e-12
let first = 36
let bits  = 72
let vmid  = 0.5 * v(vddq_package)[0]
let start = first * ui / step
let stop  = bits * ui / step - 1

* latency from the source to rxpad
meas tran source_rise when v(data_victim_in_source)=$&vmid rise=1
meas tran rxpad_rise  when v(rxpad)=$&vmid rise=1
let latency = rxpad_rise - source_rise

* levels at the bit centres, every bit sampled at the same latency
let high_min = 10
let high_max = -10
let low_min  = 10
let low_max  = -10
let edges    = 0
let previous = -1
let i = first
while i < bits
  let k_source = floor((i * ui + ui / 2) / step)
  let k_rxpad  = floor((i * ui + ui / 2 + latency) / step)
  let bit      = v(data_victim_in_source)[k_source] gt vmid
  let level    = v(rxpad)[k_rxpad]
  if bit
    if level lt high_min
      let high_min = level
    end
    if level gt high_max
      let high_max = level
    end
  else
    if level lt low_min
      let low_min = level
    end
    if level gt low_max
      let low_max = level
    end
  end
  if previous ge 0
    if bit ne previous
      let edges = edges + 1
    end
  end
  let previous = bit
  let i = i + 1
end

* crossing times against the bit grid
let early = 1
let late  = -1
let n = 1
let t_from = first * ui + latency - ui / 2
while n le edges
  meas tran crossing when v(rxpad)=$&vmid cross=$&n td=$&t_from
  let offset = crossing - latency - ui * floor((crossing - latency) / ui + 0.5)
  if offset lt early
    let early = offset
  end
  if offset gt late
    let late = offset
  end
  let n = n + 1
end

* supply bounce against the interposer ground, and activity
let vddq_die    = v(vddq) - v(vssq)
let die_window  = vddq_die[start, stop]
let vddq_window = v(vddq)[start, stop]
let vssq_window = v(vssq)[start, stop]
let aggressors  = (v(copy_vddq01) + v(copy_vddq02) + v(copy_vddq03) + v(copy_vddq04) + v(copy_vddq05) + v(copy_vddq06) + v(copy_vddq07) + v(copy_vddq08) + v(copy_vddq09) + v(copy_vddq10) + v(copy_vddq11) + v(copy_vddq12) + v(copy_vddq13))
let aggressor_window = aggressors[start, stop]
let victim_window    = i(Vdrv_victim)[start, stop]
let left_window      = v(rxpad_left)[start, stop]
let right_window     = v(rxpad_right)[start, stop]
let vref_window      = v(vref)[start, stop]

let rxpad_high_min_mv       = high_min * 1000
let rxpad_high_max_mv       = high_max * 1000
let rxpad_low_max_mv        = low_max * 1000
let rxpad_low_min_mv        = low_min * 1000
let rxpad_crossing_spread_ps = (late - early) * 1e12
let latency_ps              = latency * 1e12
let vddq_bounce_pp_mv       = (vecmax(vddq_window) - vecmin(vddq_window)) * 1000
let vssq_bounce_pp_mv       = (vecmax(vssq_window) - vecmin(vssq_window)) * 1000
let vddq_die_pp_mv          = (vecmax(die_window) - vecmin(die_window)) * 1000
let vddq_die_mean_mv        = mean(die_window) * 1000
let aggressor_peak_ma       = vecmax(aggressor_window) * 1000
let aggressor_mean_ma       = mean(aggressor_window) * 1000
let victim_mean_ma          = mean(victim_window) * 1000
let victim_driver_pj_per_bit = mean(victim_window) * v(vddq_package)[0] * ui * 1e12
let left_swing_mv           = (vecmax(left_window) - vecmin(left_window)) * 1000
let right_swing_mv          = (vecmax(right_window) - vecmin(right_window)) * 1000
let vref_pp_mv              = (vecmax(vref_window) - vecmin(vref_window)) * 1000
print rxpad_high_min_mv rxpad_high_max_mv rxpad_low_max_mv rxpad_low_min_mv
print rxpad_crossing_spread_ps latency_ps edges
print vddq_bounce_pp_mv vssq_bounce_pp_mv vddq_die_pp_mv vddq_die_mean_mv
print aggressor_peak_ma aggressor_mean_ma victim_mean_ma victim_driver_pj_per_bit
print left_swing_mv right_swing_mv vref_pp_mv
.endc
.end
