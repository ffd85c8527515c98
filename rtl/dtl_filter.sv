// ============================================================================
// dtl_filter.sv : second-order bang-bang filter of the data clock
// ============================================================================

module dtl_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              clear_accumulator,
  input  logic              active,
  input  logic              tracking,
  input  logic signed [1:0] vote,
  input  logic              transition,
  input  logic signed [5:0] offset,
  input  logic              hold_up,
  input  logic              hold_down,
  input  logic [1:0]        gain_p,
  input  logic [1:0]        gain_i,
  output logic              step_up,
  output logic              step_down
);

  // The input is in 1/16 of a vote, so eight agreeing votes make a STEP at the
  // reset gain. Tracking takes four times as many, because where the vote is
  // flat between two groups of edges its random walk would move D between
  // the ETL's centring steps.
  localparam logic signed [10:0] STEP  = 11'sd128;
  localparam logic signed [10:0] TRACK = 11'sd512;
  localparam logic signed [11:0] I_MAX = 12'sd2047;

  logic               clear_q;
  logic               clear_accumulator_q;
  logic               active_q;
  logic               tracking_q;
  logic signed [5:0]  offset_q;
  logic               hold_up_q;
  logic               hold_down_q;
  logic [1:0]         gain_p_q;
  logic [1:0]         gain_i_q;

  logic signed [10:0] integral_term;
  logic signed [10:0] leak;
  logic signed [11:0] base;
  logic signed [11:0] threshold;
  logic [4:0]         since_step;
  logic               allowed;
  logic signed [11:0] integral;
  logic signed [10:0] accumulator;

  // next states for a vote of -1, 0 and +1
  logic signed [6:0]  error           [3];
  logic signed [11:0] sum             [3];
  logic signed [12:0] integral_sum    [3];
  logic               rise            [3];
  logic               fall            [3];
  logic signed [10:0] accumulator_next[3];
  logic signed [11:0] integral_next   [3];

  logic [1:0]         pick;
  logic               update;
  logic               up;
  logic               down;

  // Inputs from the rising-edge logic are registered first. The vote and the
  // transition come from the rising edge half a word before the filter's
  // edge, so the filter works out its next state for each of the three votes
  // from its own registers, and the vote only picks one.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      clear_q             <= 1'b1;
      clear_accumulator_q <= 1'b0;
      active_q            <= 1'b0;
      tracking_q          <= 1'b0;
      offset_q            <= '0;
      hold_up_q           <= 1'b0;
      hold_down_q         <= 1'b0;
      gain_p_q            <= '0;
      gain_i_q            <= '0;
    end else begin
      clear_q             <= clear;
      clear_accumulator_q <= clear_accumulator;
      active_q            <= active;
      tracking_q          <= tracking;
      offset_q            <= offset;
      hold_up_q           <= hold_up;
      hold_down_q         <= hold_down;
      gain_p_q            <= gain_p;
      gain_i_q            <= gain_i;
    end

  // candidates for each vote
  always_comb begin
    integral_term = tracking_q ? 11'sd0 : 11'(integral >>> (3'(gain_i_q) + 3'd3));
    // The tracking leak of 1/128 a word keeps the error of a b measured over
    // one window from walking D. It rounds towards zero, so both signs leak alike.
    leak          = tracking_q ? 11'((12'(accumulator) + (accumulator < 0 ? 12'sd127 : 12'sd0)) >>> 7) : 11'sd0;
    base          = 12'(accumulator) + 12'(integral_term) - 12'(leak);
    allowed       = tracking_q ? (since_step == 5'd31) : (since_step >= 5'd7);
    threshold     = tracking_q ? 12'(TRACK) : 12'(STEP);
    for (int v = 0; v < 3; v++) begin
      error[v] = 7'(16 * (v - 1)) - 7'(offset_q);
      // no step back across a centring step while its b is measured
      if ((hold_up_q && error[v] > 0) || (hold_down_q && error[v] < 0)) error[v] = '0;
      sum[v]          = base + 12'(11'(error[v]) <<< gain_p_q);
      integral_sum[v] = 13'(integral) + 13'(error[v]);
      rise[v]         = allowed && sum[v] >=  threshold;
      fall[v]         = allowed && sum[v] <= -threshold;
      // an input that crosses a step while steps are barred is dropped
      if (rise[v])                                        accumulator_next[v] = 11'(sum[v] - threshold);
      else if (fall[v])                                   accumulator_next[v] = 11'(sum[v] + threshold);
      else if (sum[v] < threshold && sum[v] > -threshold) accumulator_next[v] = 11'(sum[v]);
      else                                                accumulator_next[v] = accumulator;
      // integral path, saturating
      if (integral_sum[v][12] != integral_sum[v][11])
        integral_next[v] = integral_sum[v][12] ? -I_MAX - 12'sd1 : I_MAX;
      else
        integral_next[v] = 12'(integral_sum[v]);
    end
  end

  // the vote's pick
  always_comb begin
    case (vote)
      2'sd1:   pick = 2'd2;
      -2'sd1:  pick = 2'd0;
      default: pick = 2'd1;
    endcase
    update = active_q && transition && !clear_q && !clear_accumulator_q;
    up     = update && rise[pick];
    down   = update && fall[pick];
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                              accumulator <= '0;
    else if (clear_q || clear_accumulator_q) accumulator <= '0;
    else if (update)                         accumulator <= accumulator_next[pick];

  // integral path, dropped while tracking
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                      integral <= '0;
    else if (clear_q)                integral <= '0;
    else if (update && !tracking_q)  integral <= integral_next[pick];

  // step rate and the registered step
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      since_step <= '0;
      step_up    <= 1'b0;
      step_down  <= 1'b0;
    end else begin
      step_up   <= up;
      step_down <= down;
      if (clear_q || up || down)    since_step <= '0;
      else if (since_step != 5'd31) since_step <= since_step + 5'd1;
    end

endmodule
