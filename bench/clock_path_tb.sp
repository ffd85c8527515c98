* ============================================================================
* clock_path_tb.sp : loaded clock path from strobe to sampler clocks
* ============================================================================

* The deck that includes this file supplies the corner header, the cell
* netlists and the rotator controls: sources on nodes dt0..dsb (both DTL
* cores), lt0..lsb and rt0..rsb.

.param period = 1.5625n
.param edge   = 60p
.param settle = 6.25n
.param vref   = {vdd/2}

* supplies, one per block kind
Vdd_bias  vdd_bias  0  {vdd}
Vdd_buf   vdd_buf   0  {vdd}
Vdd_rot   vdd_rot   0  {vdd}
Vdd_mix   vdd_mix   0  {vdd}
Vdd_cv    vdd_cv    0  {vdd}
Vdd_load  vdd       0  {vdd}

* strobe generator, 50 ohm legs
* The legs start at their crossing level, so the operating point is balanced.
.param high = {vdd-0.1}
.param low  = {vdd-0.5}
.param mid  = {vdd-0.3}
V0     g0     0  pwl(0 {mid} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low} {period-edge/2} {low} {period+edge/2} {high}) r={edge/2}
V180   g180   0  pwl(0 {mid} {edge/2} {low}  {period/2-edge/2} {low}  {period/2+edge/2} {high} {period-edge/2} {high} {period+edge/2} {low})  r={edge/2}
V90    g90    0  pwl(0 {mid} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low} {period-edge/2} {low} {period+edge/2} {high}) r={edge/2} td={period/4}
V270   g270   0  pwl(0 {mid} {edge/2} {low}  {period/2-edge/2} {low}  {period/2+edge/2} {high} {period-edge/2} {high} {period+edge/2} {low})  r={edge/2} td={period/4}
R0     g0     s0     50
R180   g180   s180   50
R90    g90    s90    50
R270   g270   s270   50

* bias
Iref   vdd_bias iref  50u
Xbias  iref vbn vdd_bias 0  bias_gen
Cw_vbn vbn  0  40f

* strobe buffers
Xbuf0   s0  s180 p0  n0  vbn vdd_buf 0  cml_buffer
Xbuf90  s90 s270 p90 n90 vbn vdd_buf 0  cml_buffer
Cw_p0   p0  0  20f
Cw_n0   n0  0  20f
Cw_p90  p90 0  20f
Cw_n90  n90 0  20f

* rotators
Xrot_d1 p0  n0  p90 n90
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30
+ dpar dsa dsb c1p c1n vbn vdd_rot 0  phase_rotator
Xrot_d2 p90 n90 n0  p0
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30
+ dpar dsa dsb c2p c2n vbn vdd_rot 0  phase_rotator
Xrot_l  p0  n0  p90 n90
+ lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15
+ lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30
+ lpar lsa lsb clp cln vbn vdd_rot 0  phase_rotator
Xrot_r  p0  n0  p90 n90
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
+ rt16 rt17 rt18 rt19 rt20 rt21 rt22 rt23 rt24 rt25 rt26 rt27 rt28 rt29 rt30
+ rpar rsa rsb crp crn vbn vdd_rot 0  phase_rotator
Cw_c1p  c1p 0  10f
Cw_c1n  c1n 0  10f
Cw_c2p  c2p 0  10f
Cw_c2n  c2n 0  10f
Cw_clp  clp 0  10f
Cw_cln  cln 0  10f
Cw_crp  crp 0  10f
Cw_crn  crn 0  10f

* mixers, four input pairs on every rotator
Xmix_d02 c1p c1n c1p c1n m02p  m02n  vbn vdd_mix 0  clock_mixer
Xmix_d13 c2p c2n c2p c2n m13p  m13n  vbn vdd_mix 0  clock_mixer
Xmix_e02 c1p c1n c2p c2n me02p me02n vbn vdd_mix 0  edge_mixer
Xmix_e13 c2p c2n c1n c1p me13p me13n vbn vdd_mix 0  edge_mixer
Xmix_l   clp cln clp cln mlp   mln   vbn vdd_mix 0  clock_mixer
Xmix_lx  clp cln clp cln mlxp  mlxn  vbn vdd_mix 0  clock_mixer
Xmix_r   crp crn crp crn mrp   mrn   vbn vdd_mix 0  clock_mixer
Xmix_rx  crp crn crp crn mrxp  mrxn  vbn vdd_mix 0  clock_mixer
Cw_m02p  m02p  0  8f
Cw_m02n  m02n  0  8f
Cw_m13p  m13p  0  8f
Cw_m13n  m13n  0  8f
Cw_me02p me02p 0  8f
Cw_me02n me02n 0  8f
Cw_me13p me13p 0  8f
Cw_me13n me13n 0  8f
Cw_mlp   mlp   0  8f
Cw_mln   mln   0  8f
Cw_mrp   mrp   0  8f
Cw_mrn   mrn   0  8f
Cw_mlxp  mlxp  0  8f
Cw_mlxn  mlxn  0  8f
Cw_mrxp  mrxp  0  8f
Cw_mrxn  mrxn  0  8f

* converters
Xcv_d02 m02p  m02n  d0c d2c vbn vdd_cv 0  cml_to_cmos
Xcv_d13 m13p  m13n  d1c d3c vbn vdd_cv 0  cml_to_cmos
Xcv_e02 me02p me02n e0c e2c vbn vdd_cv 0  cml_to_cmos
Xcv_e13 me13p me13n e1c e3c vbn vdd_cv 0  cml_to_cmos
Xcv_l   mlp   mln   lc  lcx vbn vdd_cv 0  cml_to_cmos
Xcv_r   mrp   mrn   rc  rcx vbn vdd_cv 0  cml_to_cmos

* sampler clock loads: sampler, clock tap and wire on every output
Xs_d0 in ref d0c sd0 sd0b vdd 0  strongarm
Xs_d1 in ref d1c sd1 sd1b vdd 0  strongarm
Xs_d2 in ref d2c sd2 sd2b vdd 0  strongarm
Xs_d3 in ref d3c sd3 sd3b vdd 0  strongarm
Xs_e0 in ref e0c se0 se0b vdd 0  strongarm
Xs_e1 in ref e1c se1 se1b vdd 0  strongarm
Xs_e2 in ref e2c se2 se2b vdd 0  strongarm
Xs_e3 in ref e3c se3 se3b vdd 0  strongarm
Xs_l  in ref lc  sl  slb  vdd 0  strongarm
Xs_r  in ref rc  sr  srb  vdd 0  strongarm
Xt_d0 ck0   d0c vdd 0  sg13g2_buf_2
Xt_d1 ck1   d1c vdd 0  sg13g2_buf_2
Xt_d2 ck2   d2c vdd 0  sg13g2_buf_2
Xt_d3 ck3   d3c vdd 0  sg13g2_buf_2
Xt_e0 etap0 e0c vdd 0  sg13g2_buf_2
Xt_e1 etap1 e1c vdd 0  sg13g2_buf_2
Xt_e2 etap2 e2c vdd 0  sg13g2_buf_2
Xt_e3 etap3 e3c vdd 0  sg13g2_buf_2
Xt_l  ltap  lc  vdd 0  sg13g2_buf_2
Xt_r  rtap  rc  vdd 0  sg13g2_buf_2
Xt_lx lxtap lcx vdd 0  sg13g2_buf_2
Xt_rx rxtap rcx vdd 0  sg13g2_buf_2
Cw_d0c d0c 0  10f
Cw_d1c d1c 0  10f
Cw_d2c d2c 0  10f
Cw_d3c d3c 0  10f
Cw_e0c e0c 0  10f
Cw_e1c e1c 0  10f
Cw_e2c e2c 0  10f
Cw_e3c e3c 0  10f
Cw_lc  lc  0  10f
Cw_rc  rc  0  10f
Cw_lcx lcx 0  20.4f
Cw_rcx rcx 0  20.4f
Ct_ck0   ck0   0  15f
Ct_ck1   ck1   0  15f
Ct_ck2   ck2   0  15f
Ct_ck3   ck3   0  15f
Ct_etap0 etap0 0  15f
Ct_etap1 etap1 0  15f
Ct_etap2 etap2 0  15f
Ct_etap3 etap3 0  15f
Ct_ltap  ltap  0  15f
Ct_rtap  rtap  0  15f
Ct_lxtap lxtap 0  15f
Ct_rxtap rxtap 0  15f

* sampler inputs 25 mV apart, so no sampler hangs
Vref   ref 0  {vref}
Vin    in  0  {vref+0.025}

* run
.tran 10p {settle+2.5*period}

* strobe 0-degree crossing after settling
.meas tran t_strobe  when v(g0)={vdd-0.3} rise=1 from={settle}
* sampler clock crossings
.meas tran t_d0      when v(d0c)={vdd/2} rise=1 from={settle}
.meas tran t_d0_fall when v(d0c)={vdd/2} fall=1 from={settle}
.meas tran t_d0_next when v(d0c)={vdd/2} rise=2 from={settle}
.meas tran t_d2      when v(d2c)={vdd/2} rise=1 from={settle}
.meas tran t_d1      when v(d1c)={vdd/2} rise=1 from={settle}
.meas tran t_e0      when v(e0c)={vdd/2} rise=1 from={settle}
.meas tran t_l       when v(lc)={vdd/2}  rise=1 from={settle}
.meas tran t_r       when v(rc)={vdd/2}  rise=1 from={settle}
.meas tran delay_ps  param='((t_d0-t_strobe)/period-floor((t_d0-t_strobe)/period))*period*1e12'
.meas tran d0_period param='t_d0_next-t_d0'
.meas tran duty_pct  param='((t_d0_fall-t_d0)/d0_period-floor((t_d0_fall-t_d0)/d0_period))*100'
.meas tran d2_ps     param='((t_d2-t_strobe)/period-floor((t_d2-t_strobe)/period))*period*1e12'
.meas tran d1_ps     param='((t_d1-t_strobe)/period-floor((t_d1-t_strobe)/period))*period*1e12'
.meas tran e0_ps     param='((t_e0-t_strobe)/period-floor((t_e0-t_strobe)/period))*period*1e12'
.meas tran l_ps      param='((t_l-t_strobe)/period-floor((t_l-t_strobe)/period))*period*1e12'
.meas tran r_ps      param='((t_r-t_strobe)/period-floor((t_r-t_strobe)/period))*period*1e12'
* swing at each stage over one period
.meas tran buf_max   max v(p0)   from={settle} to={settle+period}
.meas tran buf_min   min v(p0)   from={settle} to={settle+period}
.meas tran rot_max   max v(c1p)  from={settle} to={settle+period}
.meas tran rot_min   min v(c1p)  from={settle} to={settle+period}
.meas tran mix_max   max v(m02p) from={settle} to={settle+period}
.meas tran mix_min   min v(m02p) from={settle} to={settle+period}
.meas tran buf_swing param='buf_max-buf_min'
.meas tran rot_swing param='rot_max-rot_min'
.meas tran mix_swing param='mix_max-mix_min'
* supply current of each block, one instance each
.meas tran i_bias_ua avg i(Vdd_bias) from={settle} to={settle+period}
.meas tran i_buf_ua  avg i(Vdd_buf)  from={settle} to={settle+period}
.meas tran i_rot_ua  avg i(Vdd_rot)  from={settle} to={settle+period}
.meas tran i_mix_ua  avg i(Vdd_mix)  from={settle} to={settle+period}
.meas tran i_cv_ua   avg i(Vdd_cv)   from={settle} to={settle+period}
.meas tran bias_ua   param='-i_bias_ua*1e6'
.meas tran buffer_ua param='-i_buf_ua*1e6/2'
.meas tran rotator_ua param='-i_rot_ua*1e6/4'
.meas tran mixer_ua  param='-i_mix_ua*1e6/8'
.meas tran converter_ua param='-i_cv_ua*1e6/6'
* buffer output spectrum, last period
.four 640meg v(p0,n0)
