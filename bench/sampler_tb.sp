StrongARM sampler bench
* ============================================================================
* sampler_tb.sp : StrongARM resolve time and offset, real clock
* ============================================================================

.include /work/runs/common/header_typical.spice
.include ../build/netlists/strongarm.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = 1562.5p
.param start  = 1n
.param step   = 25m
.param span   = 40m
.param cycles = 160

* supplies and reference
Vdd      vdd     0       {vdd}
Vsampler vdd_dut 0       {vdd}
Vref     ref_src 0       {vdd/2}
Rref     ref_src ref     1k
Cref     ref     0       2p

* Eight cycles of +-25 mV, alternating so that q toggles every decision,
* then a ramp from -40 to +40 mV at 0.5 mV a cycle for the offset. Every
* input step lands 0.6 period after a clock edge, in the reset phase.
Vin      in_src  0       pwl(
+ 0                          {vdd/2-step}
+ {start+0.6*period}         {vdd/2-step}   {start+0.6*period+30p} {vdd/2+step}
+ {start+1.6*period}         {vdd/2+step}   {start+1.6*period+30p} {vdd/2-step}
+ {start+2.6*period}         {vdd/2-step}   {start+2.6*period+30p} {vdd/2+step}
+ {start+3.6*period}         {vdd/2+step}   {start+3.6*period+30p} {vdd/2-step}
+ {start+4.6*period}         {vdd/2-step}   {start+4.6*period+30p} {vdd/2+step}
+ {start+5.6*period}         {vdd/2+step}   {start+5.6*period+30p} {vdd/2-step}
+ {start+6.6*period}         {vdd/2-step}   {start+6.6*period+30p} {vdd/2+step}
+ {start+7.6*period}         {vdd/2+step}   {start+7.6*period+30p} {vdd/2-span}
+ {start+8.6*period}         {vdd/2-span}
+ {start+(8.6+cycles)*period} {vdd/2+span} )

* pad source impedance and pad capacitance
Rin      in_src  in      50
Cpad     in      0       150f

* clock through a kit inverter
Vclock   clk_src 0       pulse({vdd} 0 {start-30p} 60p 60p {period/2-60p} {period})
Rclock   clk_src clk_in  100
Xdriver  clk     clk_in  vdd 0  sg13g2_inv_2
Cclock   clk     0       2f

* sampler and its retimer load
Xdut     in ref clk q qb vdd_dut 0                strongarm
Xload    load_q  load_qn clk q  vdd vdd 0         sg13g2_dfrbp_1
Xdummy   dummy_q dummy_qn clk qb vdd vdd 0        sg13g2_dfrbp_1
Cq       q       0       3f
Cqb      qb      0       3f

.tran 5p {start+(9+cycles)*period}

.control
run
let half = v(vdd)[0]/2
let t_period = 1562.5e-12

* resolve time, two decisions of each sign
meas tran edge5 when v(clk)=$&half rise=5
meas tran edge6 when v(clk)=$&half rise=6
meas tran edge7 when v(clk)=$&half rise=7
meas tran edge8 when v(clk)=$&half rise=8
meas tran fall5 when v(q)=$&half fall=1 td=$&edge5
meas tran rise6 when v(q)=$&half rise=1 td=$&edge6
meas tran fall7 when v(q)=$&half fall=1 td=$&edge7
meas tran rise8 when v(q)=$&half rise=1 td=$&edge8
let fall_a = 1e12*(fall5 - edge5)
let fall_b = 1e12*(fall7 - edge7)
let rise_a = 1e12*(rise6 - edge6)
let rise_b = 1e12*(rise8 - edge8)
let resolve_fall_ps = (fall_a + fall_b + abs(fall_a - fall_b))/2
let resolve_rise_ps = (rise_a + rise_b + abs(rise_a - rise_b))/2
let resolve_ps = (resolve_fall_ps + resolve_rise_ps + abs(resolve_fall_ps - resolve_rise_ps))/2

* clock edge at the sampler
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran clock_low  when v(clk)=$&low  rise=6
meas tran clock_high when v(clk)=$&high rise=6
let clock_edge_ps = 1e12*(clock_high-clock_low)

* energy of one decision and reset, sampler alone
meas tran charge integ i(vsampler) from=$&edge6 to=$&edge8
let energy_fj = -1e15*charge*v(vdd)[0]/2

* offset from the first decision of 1 after the ramp starts
let ramp_start = edge8 + 1.6*t_period
meas tran flip when v(q)=$&half rise=1 td=$&ramp_start
let edge_flip = edge5 + floor((flip - edge5)/t_period)*t_period
meas tran ramp_level find v(in_src) at=$&edge_flip
let offset_mv = 1000*(ramp_level - half)

print resolve_ps resolve_rise_ps resolve_fall_ps offset_mv clock_edge_ps energy_fj
.endc

.end
