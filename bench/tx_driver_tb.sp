* ============================================================================
* tx_driver_tb.sp : driver output resistance and edge into the channel
* ============================================================================

.include $ROOT/bench/channel.sp
.include $ROOT/bench/pad_esd.sp
.option klu

* supply
Vddq     vddq       0         {vdd}

* ----------------------------------------------------------------------------
* output resistance at vddq/2
* ----------------------------------------------------------------------------
Xup      vddq       pad_up    vddq  0  tx_driver
Vup      pad_up     0         {vdd/2}
Xdown    0          pad_down  vddq  0  tx_driver
Vdown    pad_down   0         {vdd/2}

* ----------------------------------------------------------------------------
* one long bit into the channel, neighbours held low
* ----------------------------------------------------------------------------
Vdata    data_src   0         pulse(0 {vdd} 1n 30p 30p 3n 10n)
Rdata    data_src   data_in   25
Xdrv     data_in    txpad     vddq  0  tx_driver
Xleft    0          txpad_left  vddq  0  tx_driver
Xright   0          txpad_right vddq  0  tx_driver
Xpad1    txpad_left  0  pad_esd
Xpad2    txpad       0  pad_esd
Xpad3    txpad_right 0  pad_esd
Xline    txpad_left txpad txpad_right rxpad_left rxpad rxpad_right 0  channel
Xpad4    rxpad_left  0  pad_esd
Xpad5    rxpad       0  pad_esd
Xpad6    rxpad_right 0  pad_esd
Vref     vref       0         {vdd/2}
Xload    rxpad vref 0 load_q load_qb vddq 0  strongarm  m=10   $ ten sampler inputs, clocks low
Cw_rx    rxpad      0         20f                 $ wire load estimate, pad to the samplers

.control
op
let rout_up_ohm   = (v(vddq) - v(pad_up)) / i(Vup)
let rout_down_ohm = v(pad_down) / (-i(Vdown))
print rout_up_ohm rout_down_ohm

* 20-80 % edges and delay
tran 1p 6n
let v20 = 0.2 * v(vddq)[0]
let v50 = 0.5 * v(vddq)[0]
let v80 = 0.8 * v(vddq)[0]
meas tran pad_rise_t20  when v(txpad)=$&v20 rise=1
meas tran pad_rise_t80  when v(txpad)=$&v80 rise=1
meas tran pad_fall_t80  when v(txpad)=$&v80 fall=1
meas tran pad_fall_t20  when v(txpad)=$&v20 fall=1
meas tran rx_rise_t20   when v(rxpad)=$&v20 rise=1
meas tran rx_rise_t80   when v(rxpad)=$&v80 rise=1
meas tran rx_fall_t80   when v(rxpad)=$&v80 fall=1
meas tran rx_fall_t20   when v(rxpad)=$&v20 fall=1
meas tran in_rise_t50   when v(data_src)=$&v50 rise=1
meas tran in_fall_t50   when v(data_src)=$&v50 fall=1
meas tran rx_rise_t50   when v(rxpad)=$&v50 rise=1
meas tran rx_fall_t50   when v(rxpad)=$&v50 fall=1
meas tran near_xtalk_mv max v(txpad_left)
let pad_rise_ps     = (pad_rise_t80 - pad_rise_t20) * 1e12
let pad_fall_ps     = (pad_fall_t20 - pad_fall_t80) * 1e12
let rxpad_rise_ps   = (rx_rise_t80 - rx_rise_t20) * 1e12
let rxpad_fall_ps   = (rx_fall_t20 - rx_fall_t80) * 1e12
let delay_rise_ps   = (rx_rise_t50 - in_rise_t50) * 1e12
let delay_fall_ps   = (rx_fall_t50 - in_fall_t50) * 1e12
let near_xtalk_mv   = near_xtalk_mv * 1000
print pad_rise_ps pad_fall_ps rxpad_rise_ps rxpad_fall_ps delay_rise_ps delay_fall_ps near_xtalk_mv
.endc
.end
