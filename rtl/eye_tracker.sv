// ============================================================================
// eye_tracker.sv : eye edges from L and R, centring and vote offset
// ============================================================================

module eye_tracker (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              enable,
  input  logic              active,
  input  logic              centring,
  input  logic [5:0]        threshold,
  input  logic              data0,
  input  logic              data1,
  input  logic              bit_before,
  input  logic              l,
  input  logic              r,
  input  logic signed [1:0] vote,
  input  logic              transition,
  output logic [4:0]        left,          // magnitude, L sits left of D
  output logic [4:0]        right,
  output logic              centre_up,
  output logic              centre_down,
  output logic              hold_up,
  output logic              hold_down,
  output logic signed [5:0] offset,
  output logic              found_left,
  output logic              found_right,
  output logic              centred
);

  // A side that has seen its edge moves out only after four clean windows,
  // because one clean window of about 28 transitions leaves it near a 2 %
  // mismatch rate, a code outside the edge on the tail of asymmetric jitter.
  localparam logic        [1:0]  FINE_RUN     = 2'd3;
  localparam logic        [5:0]  BLANK        = 6'd8;
  localparam logic signed [10:0] INTEGRAL_MAX = 11'sd32;
  localparam logic signed [5:0]  OFFSET_MAX   = 6'sd11;

  logic               left_mismatch;
  logic               left_transition;
  logic               right_mismatch;
  logic               right_transition;
  logic signed [1:0]  word_vote;
  logic               word_transition;

  logic [5:0]         window;
  logic               window_end;
  logic               scored;

  logic signed [12:0] left_slack;
  logic signed [12:0] right_slack;
  logic signed [12:0] left_slack_next;
  logic signed [12:0] right_slack_next;
  logic [4:0]         left_count;
  logic [4:0]         right_count;
  logic [4:0]         left_count_next;
  logic [4:0]         right_count_next;

  logic               deciding;
  logic               left_valid;
  logic               right_valid;
  logic               left_out;
  logic               right_out;
  logic               left_in;
  logic               right_in;
  logic               left_grows;
  logic               right_grows;
  logic               left_edge;
  logic               right_edge;
  logic [1:0]         left_run;
  logic [1:0]         right_run;
  logic [4:0]         left_moved;
  logic [4:0]         right_moved;
  logic signed [5:0]  spread;
  logic signed [9:0]  average;
  logic signed [9:0]  average_next;
  logic               both_valid;
  logic signed [10:0] integral_sum;
  logic signed [9:0]  integral;
  logic signed [9:0]  integral_next;
  logic               far_up;
  logic               far_down;
  logic               centre_allowed;
  logic               want_up;
  logic               want_down;
  logic               step_up;
  logic               step_down;
  logic               stepped;
  logic               last_up;

  logic               measuring;
  logic [5:0]         settling;
  logic signed [7:0]  vote_sum;
  logic [5:0]         vote_count;
  logic signed [7:0]  vote_sum_next;
  logic signed [7:0]  rounded;

  // events of the word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left_mismatch    <= 1'b0;
      left_transition  <= 1'b0;
      right_mismatch   <= 1'b0;
      right_transition <= 1'b0;
      word_vote        <= 2'sd0;
      word_transition  <= 1'b0;
    end else begin
      left_mismatch    <= l ^ data0;
      left_transition  <= data0 ^ bit_before;
      right_mismatch   <= r ^ data0;
      right_transition <= data0 ^ data1;
      word_vote        <= vote;
      word_transition  <= transition;
    end

  // window of 64 words
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      window <= '0;
    else if (clear)  window <= '0;
    else if (active) window <= window + 6'd1;

  assign window_end = active && window == 6'd63;

  // ---------------------------------------------------------------------------
  // Side scores
  // ---------------------------------------------------------------------------
  // The first words of a window still hold samples taken before the offsets
  // and D moved, about seven words through the decoders, the link and the
  // retimers, so they are not scored. A side that has just moved out would
  // otherwise be charged with the mismatches of the code it left.
  //
  // Each side's slack is threshold x transitions - 64 x mismatches, which
  // compares its mismatch rate with the threshold without a multiplier.
  always_comb begin
    scored           = window >= BLANK;
    left_slack_next  = left_slack
                     + (scored && left_transition  ? 13'(threshold) : 13'sd0)
                     - (scored && left_mismatch    ? 13'sd64        : 13'sd0);
    right_slack_next = right_slack
                     + (scored && right_transition ? 13'(threshold) : 13'sd0)
                     - (scored && right_mismatch   ? 13'sd64        : 13'sd0);
    left_count_next  = left_count  + 5'(scored && left_transition  && !left_count[4]);
    right_count_next = right_count + 5'(scored && right_transition && !right_count[4]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left_slack  <= '0;
      right_slack <= '0;
      left_count  <= '0;
      right_count <= '0;
      deciding    <= 1'b0;
      left_valid  <= 1'b0;
      right_valid <= 1'b0;
      left_out    <= 1'b0;
      right_out   <= 1'b0;
    end else if (clear || window_end) begin
      left_slack  <= '0;
      right_slack <= '0;
      left_count  <= '0;
      right_count <= '0;
      deciding    <= window_end && !clear;
      left_valid  <= left_count_next[4];
      right_valid <= right_count_next[4];
      left_out    <= left_slack_next >= 0;
      right_out   <= right_slack_next >= 0;
    end else begin
      deciding <= 1'b0;
      if (active) begin
        left_slack  <= left_slack_next;
        right_slack <= right_slack_next;
        left_count  <= left_count_next;
        right_count <= right_count_next;
      end
    end

  // ---------------------------------------------------------------------------
  // Offsets and centring, the two words after a window
  // ---------------------------------------------------------------------------
  // The side decisions are registered in the word after the window, the
  // offsets move and the step is decided in the next, and in the third D
  // steps while both offsets step back, so L and R keep their phase.
  //
  // The midpoint error is a running average of R - L over about four windows.
  // Below a code it is integrated and D steps each time the integral reaches
  // half a code window, so D alternates about the midpoint and its mean
  // follows the fraction, where a dead band would leave up to half a code.
  always_comb begin
    left_in     = left_valid  && !left_out;
    right_in    = right_valid && !right_out;
    left_grows  = left_valid  && left_out  && (!left_edge  || left_run  == FINE_RUN);
    right_grows = right_valid && right_out && (!right_edge || right_run == FINE_RUN);

    left_moved = left;
    if (left_in)          left_moved = (left == 5'd1)  ? left : left - 5'd1;
    else if (left_grows)  left_moved = (left == 5'd16) ? left : left + 5'd1;
    right_moved = right;
    if (right_in)         right_moved = (right == 5'd1)  ? right : right - 5'd1;
    else if (right_grows) right_moved = (right == 5'd16) ? right : right + 5'd1;

    spread        = $signed({1'b0, right_moved}) - $signed({1'b0, left_moved});
    average_next  = average + ((($signed(10'(spread)) <<< 4) - average) >>> 2);
    both_valid    = left_valid && right_valid;
    integral_sum  = integral + average_next;
    if (integral_sum > INTEGRAL_MAX)       integral_next =  INTEGRAL_MAX;
    else if (integral_sum < -INTEGRAL_MAX) integral_next = -INTEGRAL_MAX;
    else                                   integral_next = 10'(integral_sum);

    far_up         = average_next >=  10'sd32;
    far_down       = average_next <= -10'sd32;
    centre_allowed = centring && both_valid && !measuring;
    want_up        = (far_up   || (!far_down && integral_next >=  10'sd16))
                     && left_moved  != 5'd16 && right_moved != 5'd1;
    want_down      = (far_down || (!far_up   && integral_next <= -10'sd16))
                     && right_moved != 5'd16 && left_moved  != 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left        <= 5'd1;
      right       <= 5'd1;
      left_edge   <= 1'b0;
      right_edge  <= 1'b0;
      left_run    <= '0;
      right_run   <= '0;
      average     <= '0;
      integral    <= '0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      found_left  <= 1'b0;
      found_right <= 1'b0;
      centred     <= 1'b0;
      stepped     <= 1'b0;
      last_up     <= 1'b0;
    end else if (clear) begin
      left        <= 5'd1;
      right       <= 5'd1;
      left_edge   <= 1'b0;
      right_edge  <= 1'b0;
      left_run    <= '0;
      right_run   <= '0;
      average     <= '0;
      integral    <= '0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      found_left  <= 1'b0;
      found_right <= 1'b0;
      centred     <= 1'b0;
      stepped     <= 1'b0;
      last_up     <= 1'b0;
    end else if (deciding) begin
      left      <= left_moved;
      right     <= right_moved;
      average   <= average_next;
      step_up   <= centre_allowed && want_up;
      step_down <= centre_allowed && want_down;
      if (far_up || far_down)
        integral <= '0;
      else if (centre_allowed && want_up)
        integral <= integral_next - 10'sd8;
      else if (centre_allowed && want_down)
        integral <= integral_next + 10'sd8;
      else if (centring && both_valid)
        integral <= integral_next;

      // clean windows in a row once a side has seen its edge
      if (left_in)                   left_edge  <= 1'b1;
      if (right_in)                  right_edge <= 1'b1;
      if (left_in || left_grows)     left_run   <= '0;
      else if (left_valid)           left_run   <= left_run + 2'd1;
      if (right_in || right_grows)   right_run  <= '0;
      else if (right_valid)          right_run  <= right_run + 2'd1;

      // a side at 16 that stays clean counts as found, so a clock far off
      // centre still leaves the search and centring brings that side in
      if (left_in  || (left_valid  && left  == 5'd16)) found_left  <= 1'b1;
      if (right_in || (right_valid && right == 5'd16)) found_right <= 1'b1;

      // Centred once the averaged midpoint error is under a code, or once the
      // centring steps turn back.
      if (centre_allowed && !far_up && !far_down)
        centred <= 1'b1;
      if (centre_allowed && (want_up || want_down)) begin
        if (stepped && last_up != want_up) centred <= 1'b1;
        stepped <= 1'b1;
        last_up <= want_up;
      end
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      if (step_up) begin
        left    <= left + 5'd1;
        right   <= right - 5'd1;
        average <= average - 10'sd32;
      end else if (step_down) begin
        left    <= left - 5'd1;
        right   <= right + 5'd1;
        average <= average + 10'sd32;
      end
    end

  assign centre_up   = step_up;
  assign centre_down = step_down;

  // ---------------------------------------------------------------------------
  // Vote offset measured over the 64 words with transitions after a step
  // ---------------------------------------------------------------------------
  always_comb begin
    vote_sum_next = vote_sum + 8'(word_vote);
    rounded       = (vote_sum_next + 8'sd2) >>> 2;
  end

  // The votes of the first words after a step were sampled at the old code,
  // so they are skipped as in the side scores. With the ETL disabled b is 0
  // and the window ends, so the DTL never waits on a window that cannot close.
  //
  // A window whose votes all agree sat on a steep edge, where a third of a
  // code is a full vote and tells nothing of the distance, so its b is 0.
  // Any other b is held within +-11, because a window whose phase error
  // moves sums 50 to 63, and a b of 12 or more lets the tracking leak hold
  // the DTL's accumulator under its step for a net vote of 3/16 or less,
  // which bars the DTL from that direction.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measuring  <= 1'b0;
      settling   <= '0;
      vote_sum   <= '0;
      vote_count <= '0;
      offset     <= '0;
    end else if (clear || !enable) begin
      measuring  <= 1'b0;
      settling   <= '0;
      vote_sum   <= '0;
      vote_count <= '0;
      offset     <= '0;
    end else if (step_up || step_down) begin
      measuring  <= 1'b1;
      settling   <= BLANK;
      vote_sum   <= '0;
      vote_count <= '0;
    end else if (measuring && active && settling != 6'd0) begin
      settling   <= settling - 6'd1;
    end else if (measuring && active && word_transition) begin
      vote_sum   <= vote_sum_next;
      vote_count <= vote_count + 6'd1;
      if (vote_count == 6'd63) begin
        measuring <= 1'b0;
        if (vote_sum_next == 8'sd64 || vote_sum_next == -8'sd64) offset <= '0;
        else if (rounded > OFFSET_MAX)  offset <=  OFFSET_MAX;
        else if (rounded < -OFFSET_MAX) offset <= -OFFSET_MAX;
        else                            offset <=  6'(rounded);
      end
    end

  // The DTL keeps running in the window, so D follows a drift of the edges,
  // but never the way that would undo the step.
  assign hold_up   = measuring && !last_up;
  assign hold_down = measuring &&  last_up;

endmodule
