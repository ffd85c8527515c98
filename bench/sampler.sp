StrongARM sampler bench
* ============================================================================
* sampler.sp : StrongARM resolve time, retiming margins and offset
* ============================================================================

.include $ROOT/bench/pad_esd.sp
.option klu

.param period    = 1562.5p
.param tclock    = 250p
.param step      = 25m
.param alternate = 1
.param before    = 0
.param low       = -64m
.param high      = 64m
.param first     = 3
.param cycles    = 16
.param capture   = 1n

* ----------------------------------------------------------------------------
* supplies and reference
* ----------------------------------------------------------------------------
Vsup      vsup         0            {vdd}
Vref      ref_source   0            {vdd/2}
Rref      ref_source   ref          1k
Cref      ref          0            2p

* ----------------------------------------------------------------------------
* sampler clock: the converter's output stages with their lane load
* ----------------------------------------------------------------------------
Vclock    clock_source 0            pulse(0 {vdd} {tclock} 60p 60p {period/2-60p} {period})
Xrestore  clock_bar clock_source vsup 0  sg13g2_inv_1
Xdrive    clk clock_bar vsup 0           sg13g2_inv_2
Cw_clk    clk          0            10f   $ wire to sampler and tap, as in the clock tree
Xtap      ck0 clk vsup 0                 sg13g2_buf_2
Cr_ck0    ck0          0            40f   $ retimer and divider clock pins on the D0 tap

* ----------------------------------------------------------------------------
* input: pad source impedance and pad capacitance
* ----------------------------------------------------------------------------
* Decisions 0 to 2 take +25, -25 and +25 mV. The input then holds at low for
* the decision first and ramps to high over the next cycles. Every change
* lands 0.6 of a period after a clock edge, in reset.
Valternate in_source   ramp         pwl(
+ 0                             {step*alternate}
+ {tclock+0.6*period}           {step*alternate}  {tclock+0.6*period+30p}  {-step*alternate}
+ {tclock+1.6*period}           {-step*alternate} {tclock+1.6*period+30p}  {step*alternate}
+ {tclock+2.6*period}           {step*alternate}  {tclock+2.6*period+30p}  0 )
Vramp     ramp         0            pwl(
+ 0                             {vdd/2+before}
+ {tclock+(first-0.4)*period}   {vdd/2+before}    {tclock+(first-0.4)*period+30p} {vdd/2+low}
+ {tclock+first*period}         {vdd/2+low}
+ {tclock+(first+cycles)*period} {vdd/2+high} )
Rin       in_source    in           50
Xpad      in 0                           pad_esd

* ----------------------------------------------------------------------------
* sampler and its retimer flip-flop
* ----------------------------------------------------------------------------
Xdut      in ref clk q qb vsup 0         strongarm
Cw_q      q            0            3f    $ wire to the retimer, as in data_retimer
Cr_qb     qb           0            2f    $ replica of the retimer input, as in the lane
Xretime   rq rqb rck q vsup vsup 0       sg13g2_dfrbp_1
Cw_rq     rq           0            3f    $ capture wire and the next flip-flop input

* retimer clock: the converter's output inverter and the lane's clock tap
Vcapture  capture_source 0          pulse({vdd} 0 {tclock+capture} 60p 60p {period/2-60p} {period})
Xcap_inv  capture_bar capture_source vsup 0 sg13g2_inv_2
Cw_cap    capture_bar  0            10f   $ wire to the tap, as in the clock tree
Xcap_tap  rck capture_bar vsup 0         sg13g2_buf_2
Cw_rck    rck          0            30f   $ ck2 wire and eight more retimer clock pins

.ic v(q)=0 v(rq)=0

.control
set pid = $$
set period = 1562.5e-12
set tclock = 250e-12

* ----------------------------------------------------------------------------
* run 1: resolve, retimer clock to output, coarse ramp at 8 mV a cycle
* ----------------------------------------------------------------------------
let stop = $tclock + 19*$period + 0.8e-9
tran 20p $&stop 0 50p
let vdd  = v(vsup)[0]
let half = vdd/2
let low  = 0.2*vdd
let high = 0.8*vdd
set vdd  = $&vdd
set half = $&half

meas tran clock_low  when v(clk)=$&low  rise=2
meas tran clock_high when v(clk)=$&high rise=2
let clock_edge_ps = 1e12*(clock_high - clock_low)

meas tran e0 when v(clk)=$half rise=1
meas tran e1 when v(clk)=$half rise=2
meas tran e2 when v(clk)=$half rise=3
meas tran e3 when v(clk)=$half rise=4
let f1 = e1 + $period
let f2 = e2 + $period
meas tran resolve_fall when v(q)=$half fall=1 from=$&e1 to=$&f1
meas tran resolve_rise when v(q)=$half rise=1 from=$&e2 to=$&f2
let resolve_fall_ps = 1e12*(resolve_fall - e1)
let resolve_rise_ps = 1e12*(resolve_rise - e2)
let resolve_ps      = (resolve_fall_ps + resolve_rise_ps + abs(resolve_fall_ps - resolve_rise_ps))/2
print resolve_ps resolve_rise_ps resolve_fall_ps clock_edge_ps
set resolve_ps = $&resolve_ps

* retimer edges 1 and 2 take decisions 1 and 2
meas tran retime1 when v(rck)=$half rise=2
meas tran retime2 when v(rck)=$half rise=3
let g1 = retime1 + $period/2
let g2 = retime2 + $period/2
meas tran out_fall when v(rq)=$half fall=1 from=$&retime1 to=$&g1
meas tran out_rise when v(rq)=$half rise=1 from=$&retime2 to=$&g2
let clock_to_q_fall = out_fall - retime1
let clock_to_q_rise = out_rise - retime2
let clock_to_q_ps   = 1e12*(clock_to_q_fall + clock_to_q_rise + abs(clock_to_q_fall - clock_to_q_rise))/2
print clock_to_q_ps
set clock_to_q_fall = $&clock_to_q_fall
set clock_to_q_rise = $&clock_to_q_rise

* The bisection starts where no decision can have resolved and at this run's
* retimer clock, which took decisions 1 and 2. Each trial runs until the
* retimer output of decision 1 is due.
let early   = (resolve_fall_ps + resolve_rise_ps - abs(resolve_fall_ps - resolve_rise_ps))/2
let early   = early*1e-12 - 100e-12
let early   = (early + abs(early))/2
let capture = 1e12*(retime1 - e1)
let tail    = retime1 - $tclock - $period - 1e-9 + 1.2*clock_to_q_ps*1e-12 + 100e-12
set early      = $&early
set capture_ps = $&capture
set tail       = $&tail

* coarse bracket of the offset, valid when the first ramp decision is 0
let after = e3 + $period/4
meas tran flip when v(q)=$half rise=1 td=$&after
let index       = floor((flip - e0)/$period)
let edge_before = e0 + (index - 1)*$period
meas tran level_before find v(ramp) at=$&edge_before
let fine_low  = level_before - $half - 3e-3
let fine_high = fine_low + 12e-3
let bracket   = index ge 4
set fine_low  = $&fine_low
set fine_high = $&fine_high
set bracket   = $&bracket

* ----------------------------------------------------------------------------
* runs 2 to 8: earliest retimer clock that takes both decisions
* ----------------------------------------------------------------------------
* Decision 0 rises and decision 1 falls from the held state. A capture
* passes when the retimer output has crossed mid-rail within 1.1 times its
* clock-to-output time of run 1, the usual setup criterion of a 10 % push-out.
set late = 1e-9
repeat 7
  let middle = ($early + $late)/2
  let delay  = $tclock + middle
  let width  = $period/2 - 60e-12
  set middle = $&middle
  alter @vcapture[pulse] = [ $vdd 0 $&delay 60e-12 60e-12 $&width $period ]
  let stop = $tclock + $period + middle + $tail
  tran 20p $&stop 0 50p
  meas tran trial_e0 when v(clk)=$half rise=1
  meas tran trial_r0 when v(rck)=$half rise=1
  meas tran trial_r1 when v(rck)=$half rise=2
  let check_rise = trial_r0 + 1.1*$clock_to_q_rise
  let check_fall = trial_r1 + 1.1*$clock_to_q_fall
  meas tran after_rise find v(rq) at=$&check_rise
  meas tran after_fall find v(rq) at=$&check_fall
  if (after_rise gt $half) and (after_fall lt $half)
    set late = $middle
    let capture = 1e12*(trial_r0 - trial_e0)
    set capture_ps = $&capture
  else
    set early = $middle
  end
end

* ----------------------------------------------------------------------------
* retiming margins
* ----------------------------------------------------------------------------
* The skew allowance holds the systematic D skew (13 ps), the D to E weight
* error (12 ps) and the random phase skew at 3 sigma (16 ps).
let capture_ps   = $capture_ps
let setup_ps     = capture_ps - $resolve_ps
let skew_ps      = 41
let margin_d_ps  = 781.25   - capture_ps - skew_ps
let margin_e_ps  = 976.5625 - capture_ps - skew_ps
let margin_lr_ps = 976.5625 - capture_ps - skew_ps
print capture_ps setup_ps margin_d_ps margin_e_ps margin_lr_ps

* ----------------------------------------------------------------------------
* run 9: fine ramp at 1 mV a cycle across the bracket
* ----------------------------------------------------------------------------
* VREF settles from its kickback over the first cycles of a run, so the
* offset is the differential input 100 ps before the clock edge, between the
* last decision of 0 and the first of 1.
if $bracket
  let before = $fine_low - 10e-3
  alterparam alternate=0
  alterparam first=1
  alterparam cycles=12
  alterparam before=$&before
  alterparam low=$fine_low
  alterparam high=$fine_high
  reset
  let stop = $tclock + 13*$period + 0.8e-9
  tran 20p $&stop 0 50p
  meas tran fine_e0 when v(clk)=$half rise=1
  let after = fine_e0 + $period/4
  meas tran fine_flip when v(q)=$half rise=1 td=$&after
  let index       = floor((fine_flip - fine_e0)/$period)
  let edge_flip   = fine_e0 + index*$period - 100e-12
  let edge_before = edge_flip - $period
  meas tran in_flip    find v(in)  at=$&edge_flip
  meas tran ref_flip   find v(ref) at=$&edge_flip
  meas tran in_before  find v(in)  at=$&edge_before
  meas tran ref_before find v(ref) at=$&edge_before
  let offset_mv = 500*(in_flip - ref_flip + in_before - ref_before)
  if index ge 2
    print offset_mv
  else
    echo offset below the fine ramp, no offset figure
  end
else
  echo offset below the coarse ramp, no offset figure
end

compose schedule values `cat /proc/$pid/schedstat`
let cpu_s = schedule[0]/1e9
print cpu_s
.endc
.end
