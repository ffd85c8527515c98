* ============================================================================
* sampler_cells.spice : behavioural sampler and flip-flop with known timing
* ============================================================================
* The test sets test_offset, test_rise and test_fall. The sampler decides on
* the clock's mid-rail crossing and the flip-flop has no setup time, so the
* bench's resolve time, offset and earliest capture have exact answers. The
* bridges move an edge by up to one time step, so the flip-flop's clock to
* output is long enough that this stays inside the bench's 10 % criterion.

.subckt strongarm in ref clk q qb vdd vss
Bdecide  decide vss  v = v(in,ref) > test_offset ? 1.2 : 0
Asense   [decide clk] [decide_d clk_d]  sense
Alatch   decide_d clk_d null null q_d qb_d  latch
Adrive   [q_d qb_d] [q qb]  drive
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model latch d_dff(clk_delay=1e-12 rise_delay={test_rise} fall_delay={test_fall})
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends strongarm

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Asense   [D CLK] [d_d clk_d]  sense
Aflop    d_d clk_d null null q_d qn_d  flop
Adrive   [q_d qn_d] [Q Q_N]  drive
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=1e-12 rise_delay=400p fall_delay=400p)
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends sg13g2_dfrbp_1
