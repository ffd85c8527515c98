Retimer and divider bench
* ============================================================================
* retimer_capture.sp : samplers, retimers and divider on a PRBS7 pattern
* ============================================================================

.option klu

.param period = 1562.5p
.param ui     = 390.625p
.param start  = 2n
.param swing  = 25m
.param high   = {vdd/2+swing}
.param low    = {vdd/2-swing}

* supplies and reference
Vdd      vdd      0        {vdd}
Vref     ref_src  0        {vdd/2}
Rref     ref_src  ref      1k
Cref     ref      0        2p

* PRBS7 at +-25 mV with 30 ps edges. Bit n is centred on the D sampler
* edge at start + n UI, so the E samplers sit on the bit boundaries and L
* and R, 0.2 UI either side of D0, stay inside bit 4m.
Vdata    data_src 0        pwl(
+ 0.0p {low}  4163.4p {low}  4193.4p {high}  4554.1p {high}  4584.1p {low}  6507.2p {low}
+ 6537.2p {high}  7288.4p {high}  7318.4p {low}  8850.9p {low}  8880.9p {high}  9241.6p {high}
+ 9271.6p {low}  9632.2p {low}  9662.2p {high}  10022.8p {high}  10052.8p {low}  11194.7p {low}
+ 11224.7p {high}  12757.2p {high}  12787.2p {low}  13538.4p {low}  13568.4p {high}  13929.1p {high}
+ 13959.1p {low}  15100.9p {low}  15130.9p {high}  15491.6p {high}  15521.6p {low}  15882.2p {low}
+ 15912.2p {high}  16663.4p {high}  16693.4p {low}  17444.7p {low}  17474.7p {high}  18616.6p {high}
+ 18646.6p {low}  19007.2p {low}  19037.2p {high}  19397.8p {high}  19427.8p {low}  19788.4p {low}
+ 19818.4p {high}  20179.1p {high}  20209.1p {low}  20960.3p {low}  20990.3p {high}  22913.4p {high}
+ 22943.4p {low}  23304.1p {low}  23334.1p {high}  23694.7p {high}  23724.7p {low}  25257.2p {low}
+ 25287.2p {high}  26429.1p {high}  26459.1p {low}  27600.9p {low}  27630.9p {high}  27991.6p {high}
+ 28021.6p {low}  28772.8p {low}  28802.8p {high}  29163.4p {high}  29193.4p {low}  29944.7p {low}
+ 29974.7p {high}  30725.9p {high}  30755.9p {low}  31116.6p {low}  31146.6p {high}  31897.8p {high}
+ 31927.8p {low}  32288.4p {low}  32318.4p {high}  32679.1p {high}  32709.1p {low}  33069.7p {low}
+ 33099.7p {high}  33850.9p {high}  33880.9p {low}  34241.6p {low}  34271.6p {high}  35804.1p {high}
+ 35834.1p {low}  36194.7p {low}  36224.7p {high}  36975.9p {high}  37005.9p {low}  38147.8p {low}
+ 38177.8p {high}  38929.1p {high}  38959.1p {low}  39319.7p {low}  39349.7p {high}  39710.3p {high}
+ 39740.3p {low}  40491.6p {low}  40521.6p {high}  40882.2p {high}  40912.2p {low}  41272.8p {low}
+ 41302.8p {high}  42444.7p {high}  42474.7p {low}  42835.3p {low}  42865.3p {high}  44007.2p {high}
+ 44037.2p {low}  44788.4p {low}  44818.4p {high}  45569.7p {high}  45599.7p {low}  46350.9p {low}
+ 46380.9p {high}  46741.6p {high}  46771.6p {low}  47132.2p {low}  47162.2p {high}  47522.8p {high}
+ 47552.8p {low}  47913.4p {low}  47943.4p {high}  48304.1p {high}  48334.1p {low}  48694.7p {low}
+ 48724.7p {high}  51429.1p {high}  51459.1p {low}  53772.8p {low}  53802.8p {high}  54163.4p {high}
+ 54193.4p {low}  56116.6p {low}  56146.6p {high}  56897.8p {high}  56927.8p {low}  58460.3p {low}
+ 58490.3p {high}  58850.9p {high}  58880.9p {low}  59241.6p {low}  59271.6p {high}  59632.2p {high}
+ 59662.2p {low}  60804.1p {low}  60834.1p {high}  62366.6p {high}  62396.6p {low}  63147.8p {low}
+ 63177.8p {high}  63538.4p {high}  63568.4p {low} )
Rdata    data_src in       50
Cpad     in       0        150f

* strobe phases through kit inverters
.subckt phase  clk   buffered  vdd  vss  delay=0
Vsource  source   vss      pulse({vdd} 0 {delay-30p} 60p 60p {period/2-60p} {period})
Rsource  source   drive    100
Xsampler clk      drive    vdd  vss  sg13g2_inv_2
Cwire    clk      vss      2f
Xmatched replica  drive    vdd  vss  sg13g2_inv_2
Creplica replica  vss      12f
Xbuffer  buffered replica  vdd  vss  sg13g2_buf_8
.ends phase

XD0      clk_d0   ck0      vdd 0   phase  delay={start}
XD1      clk_d1   ck1      vdd 0   phase  delay={start+ui}
XD2      clk_d2   ck2      vdd 0   phase  delay={start+2*ui}
XD3      clk_d3   ck3      vdd 0   phase  delay={start+3*ui}
XE0      clk_e0   spare_e0 vdd 0   phase  delay={start+0.5*ui}
XE1      clk_e1   spare_e1 vdd 0   phase  delay={start+1.5*ui}
XE2      clk_e2   spare_e2 vdd 0   phase  delay={start+2.5*ui}
XE3      clk_e3   spare_e3 vdd 0   phase  delay={start+3.5*ui}
XL       clk_l    spare_l  vdd 0   phase  delay={start-0.2*ui}
XR       clk_r    spare_r  vdd 0   phase  delay={start+0.2*ui}
Cspare0  spare_e0 0        40f
Cspare1  spare_e1 0        40f
Cspare2  spare_e2 0        40f
Cspare3  spare_e3 0        40f
Cspare4  spare_l  0        40f
Cspare5  spare_r  0        40f

* samplers, with the retimer input as a replica on qb
Xsd0     in ref clk_d0 d0 d0_bar vdd 0   strongarm
Xsd1     in ref clk_d1 d1 d1_bar vdd 0   strongarm
Xsd2     in ref clk_d2 d2 d2_bar vdd 0   strongarm
Xsd3     in ref clk_d3 d3 d3_bar vdd 0   strongarm
Xse0     in ref clk_e0 e0 e0_bar vdd 0   strongarm
Xse1     in ref clk_e1 e1 e1_bar vdd 0   strongarm
Xse2     in ref clk_e2 e2 e2_bar vdd 0   strongarm
Xse3     in ref clk_e3 e3 e3_bar vdd 0   strongarm
Xsl      in ref clk_l  l  l_bar  vdd 0   strongarm
Xsr      in ref clk_r  r  r_bar  vdd 0   strongarm
Cd0      d0_bar   0        4.5f
Cd1      d1_bar   0        4.5f
Cd2      d2_bar   0        4.5f
Cd3      d3_bar   0        4.5f
Ce0      e0_bar   0        4.5f
Ce1      e1_bar   0        4.5f
Ce2      e2_bar   0        4.5f
Ce3      e3_bar   0        4.5f
Cl       l_bar    0        4.5f
Cr       r_bar    0        4.5f

* retimers and divider
Xdata    d0 d1 d2 d3 ck0 ck1 ck2 ck3 ck320 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0    data_retimer
Xedge    e0 e1 e2 e3 l r ck0 ck1 ck2 ck3 ck160 qe0 qe1 qe2 qe3 ql qr vdd 0 edge_retimer
Xdivider ck0 ck320 ck160 vdd 0                                               clock_divider
Clogic1  ck320    0        20f
Clogic2  ck160    0        20f

.tran 20p {start+41*period} 0 50p

.control
set pid = $$
run
let half     = v(vdd)[0]/2
let t_period = 1562.5e-12
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let nbits = length(bits)
meas tran ck0_first when v(ck0)=$&half rise=1

* data word on each rising edge of ck320
let data_bits   = 0
let data_errors = 0
let k = 1
while k <= 18
  meas tran edge when v(ck320)=$&half rise=$&k
  let m = floor((edge - ck0_first)/t_period) - 4
  if m >= 0
    foreach i 0 1 2 3 4 5 6 7
      let index = 4*m + $i
      meas tran level find v(q$i) at=$&edge
      let data_errors = data_errors + abs((level gt half) - bits[$&index])
      let data_bits   = data_bits + 1
    end
  end
  let k = k + 1
end

* edge, L and R samples on each rising edge of ck160
let edge_bits   = 0
let edge_errors = 0
let k = 1
while k <= 9
  meas tran edge when v(ck160)=$&half rise=$&k
  let m = floor((edge - ck0_first)/t_period) - 4
  if m >= 0
    let index = 4*m
    meas tran level find v(ql) at=$&edge
    let edge_errors = edge_errors + abs((level gt half) - bits[$&index])
    meas tran level find v(qr) at=$&edge
    let edge_errors = edge_errors + abs((level gt half) - bits[$&index])
    let edge_bits = edge_bits + 2
    foreach i 0 1 2 3
      let index = 4*m + $i
      let after = index + 1
      if bits[$&index] eq bits[$&after]
        meas tran level find v(qe$i) at=$&edge
        let edge_errors = edge_errors + abs((level gt half) - bits[$&index])
        let edge_bits   = edge_bits + 1
      end
    end
  end
  let k = k + 1
end

* divider edges
meas tran rise160 when v(ck160)=$&half rise=2
let window = rise160 - 0.3*t_period
meas tran rise320 when v(ck320)=$&half rise=1 td=$&window
let ck160_skew_ps = 1e12*(rise160 - rise320)
let before = rise320 - 0.9*t_period
meas tran rise0 when v(ck0)=$&half rise=1 td=$&before
let ck320_delay_ps = 1e12*(rise320 - rise0)

print data_bits data_errors edge_bits edge_errors ck320_delay_ps ck160_skew_ps
compose schedule values `cat /proc/$pid/schedstat`
let cpu_s = schedule[0]/1e9
print cpu_s
.endc

.end
