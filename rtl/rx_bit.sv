// ============================================================================
// rx_bit.sv : loops of one bit on its own recovered clocks
// ============================================================================

module rx_bit (
  input  logic        clk320,
  input  logic        clk160,
  input  logic        rst_n,

  input  logic [7:0]  d_half,
  input  logic [3:0]  e,
  input  logic        l,
  input  logic        r,
  output logic [33:0] rot_d,
  output logic [33:0] rot_l,
  output logic [33:0] rot_r,

  input  logic [2:0]  mode_group,
  input  logic [1:0]  gain_p_group,
  input  logic [1:0]  gain_i_group,
  input  logic [5:0]  threshold_group,
  input  logic        dtl_enable_group,
  input  logic        etl_enable_group,
  input  logic        force_group,
  input  logic        start_group,
  input  logic [6:0]  code_group,
  input  logic        hold_group,

  output logic        word_rst_n,
  output logic [15:0] word,
  output logic        acq_locked,
  output logic        search_done,
  output logic        centred,
  output logic        marker_found,
  output logic        narrow,
  output logic [6:0]  code_gray,
  output logic [4:0]  left_gray,
  output logic [4:0]  right_gray
);

  import apaeyetrack_pkg::*;

  // The drift rate is in 2^-20 code a word and saturates at 2^16 - 1, a code
  // in 16 words, six times the drift that the loops must follow. It keeps its
  // low bits, because its decay takes 2^-9 of it in each word with a transition.
  localparam logic signed [21:0] DRIFT_CODE = 22'sd1048576;
  localparam logic signed [17:0] RATE_MAX   = 18'sd65535;

  logic        rst160_n;
  logic        rst320_n;

  logic [2:0]  mode_sync;
  logic [1:0]  gain_p;
  logic [1:0]  gain_i;
  logic [5:0]  threshold;
  logic        dtl_enable;
  logic        etl_enable;
  logic        force_code;
  logic        start_code;
  logic        flagged;
  logic [6:0]  code_sync;
  logic [6:0]  code_last;
  logic [6:0]  code_held;

  logic [2:0]  mode;
  logic        in_reset;
  logic        in_align;
  logic        tracking;
  logic        centring;
  logic        etl_active;
  logic        dtl_clear;
  logic        centre_step;

  logic [7:0]  first_half;
  logic [15:0] word_now;

  logic signed [1:0] vote;
  logic        transition;
  logic        step_up;
  logic        step_down;
  logic        dtl_active;
  logic        hold_up;
  logic        hold_down;
  logic        centre_up;
  logic        centre_down;
  logic signed [5:0] offset;
  logic [4:0]  left;
  logic [4:0]  right;
  logic        found_left;
  logic        found_right;
  logic        etl_centred;

  logic [6:0]  code_d;
  logic [6:0]  code_d_next;
  logic [6:0]  code_base;
  logic        code_up;
  logic        code_down;
  logic        step_allowed;
  logic [6:0]  code_l;
  logic [6:0]  code_r;
  logic [6:0]  applied_d;
  logic [6:0]  applied_l;
  logic [6:0]  applied_r;
  logic [5:0]  width;

  logic        following;
  logic signed [1:0]  moved;
  logic signed [1:0]  moved_word;
  logic        transition_word;
  logic signed [16:0] drift_rate;
  logic signed [17:0] rate_sum;
  logic signed [21:0] drift_phase;
  logic        coast_up;
  logic        coast_down;

  logic        last_up;
  logic        stepped;
  logic [1:0]  reversals;

  // ---------------------------------------------------------------------------
  // Resets and configuration
  // ---------------------------------------------------------------------------
  reset_sync u_rst160 (.clk(clk160), .rst_n, .rst_sync_n(rst160_n));
  reset_sync u_rst320 (.clk(clk320), .rst_n, .rst_sync_n(rst320_n));
  assign word_rst_n = rst160_n;

  sync_bus #(.WIDTH(25)) u_config (
    .clk   (clk160),
    .rst_n (rst160_n),
    .d     ({mode_group, gain_p_group, gain_i_group, threshold_group, dtl_enable_group,
             etl_enable_group, force_group, start_group, code_group, hold_group}),
    .q     ({mode_sync, gain_p, gain_i, threshold, dtl_enable,
             etl_enable, force_code, start_code, code_sync, flagged})
  );

  // A code written while forced is taken once it reads the same twice, so a
  // torn read of the bus never becomes a target.
  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      code_last <= '0;
      code_held <= '0;
    end else begin
      code_last <= code_sync;
      if (code_sync == code_last) code_held <= code_sync;
    end

  // Codes between modes are read as reset.
  always_comb begin
    case (mode_sync)
      MODE_ACQ, MODE_SEARCH, MODE_CENTRE, MODE_ALIGN, MODE_TRACK: mode = mode_sync;
      default:                                                    mode = MODE_RESET;
    endcase
    in_reset   = mode == MODE_RESET;
    in_align   = mode == MODE_ALIGN;
    tracking   = mode == MODE_TRACK;
    centring   = mode == MODE_CENTRE || tracking;
    etl_active = etl_enable && !force_code && !flagged && (mode == MODE_SEARCH || centring);
    dtl_clear  = in_reset || force_code;
  end

  // ---------------------------------------------------------------------------
  // Last 1:2 demultiplexer
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk320 or negedge rst320_n)
    if (!rst320_n) first_half <= '0;
    else           first_half <= d_half;

  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) word_now <= '0;
    else           word_now <= {d_half, first_half};

  // ---------------------------------------------------------------------------
  // Phase detector and data-clock filter
  // ---------------------------------------------------------------------------
  phase_detector u_pd (
    .clk        (clk160),
    .rst_n      (rst160_n),
    .data       (d_half[4:0]),
    .edges      (e),
    .vote       (vote),
    .transition (transition)
  );

  // A flagged bit holds its loops, so a closed bit 0 never moves the group clock.
  assign dtl_active  = dtl_enable && !force_code && !flagged && !in_reset && !in_align;
  assign centre_step = centre_up || centre_down;

  dtl_filter u_filter (
    .clk               (clk160),
    .rst_n             (rst160_n),
    .clear             (dtl_clear),
    .clear_accumulator (centre_step),
    .active            (dtl_active),
    // tracking rate from centring on, where the ETL places D
    .tracking          (centring),
    .vote              (vote),
    .transition        (transition),
    .offset            (offset),
    .hold_up           (hold_up),
    .hold_down         (hold_down),
    .gain_p            (gain_p),
    .gain_i            (gain_i),
    .step_up           (step_up),
    .step_down         (step_down)
  );

  // ---------------------------------------------------------------------------
  // Eye tracking
  // ---------------------------------------------------------------------------
  eye_tracker u_etl (
    .clk         (clk160),
    .rst_n       (rst160_n),
    .clear       (in_reset),
    .enable      (etl_enable),
    .active      (etl_active),
    .centring    (centring),
    .threshold   (threshold),
    .data0       (d_half[0]),
    .data1       (d_half[1]),
    .bit_before  (first_half[7]),
    .l           (l),
    .r           (r),
    .vote        (vote),
    .transition  (transition),
    .left        (left),
    .right       (right),
    .centre_up   (centre_up),
    .centre_down (centre_down),
    .hold_up     (hold_up),
    .hold_down   (hold_down),
    .offset      (offset),
    .found_left  (found_left),
    .found_right (found_right),
    .centred     (etl_centred)
  );

  // ---------------------------------------------------------------------------
  // Codes and decoders
  // ---------------------------------------------------------------------------
  // A centring step of the ETL, and after it a drift step, takes the word over
  // a step of the DTL, which is then dropped. The DTL step arrives half a word
  // before the edge, so it only adds to a base code set up from the rising edge.
  always_comb begin
    step_allowed = !force_code && !in_reset && !centre_up && !centre_down && !coast_up && !coast_down;
    if (force_code)       code_base = code_held;
    else if (in_reset)    code_base = start_code ? code_held : 7'd0;
    else if (centre_up)   code_base = code_d + 7'd1;
    else if (centre_down) code_base = code_d - 7'd1;
    else if (coast_up)    code_base = code_d + 7'd1;
    else if (coast_down)  code_base = code_d - 7'd1;
    else                  code_base = code_d;
    code_up     = step_up && step_allowed;
    code_down   = step_down && step_allowed;
    code_d_next = code_base + (code_up ? 7'd1 : (code_down ? 7'h7f : 7'd0));
  end

  // ---------------------------------------------------------------------------
  // Drift of the edges
  // ---------------------------------------------------------------------------
  // In tracking D keeps stepping at the mean rate of its own moves over about
  // 512 words with a transition, in units of 2^-20 code a word. A bang-bang
  // DTL follows a drift only while its vote offset leaves it a vote that way,
  // and on a clean eye one centring step takes the whole vote, so the drift is
  // followed here and the loops correct what it misses. It steps only in
  // words with a transition, so it holds with the loops in constant data.
  always_comb begin
    following  = tracking && dtl_enable && !force_code && !flagged;
    coast_up   = following && transition && drift_phase >=  DRIFT_CODE && !centre_up && !centre_down;
    coast_down = following && transition && drift_phase <= -DRIFT_CODE && !centre_up && !centre_down;
    // at most one of the three moves, since a centring step bars the other two
    moved      = (centre_up   || coast_up   || code_up)   ?  2'sd1 :
                 (centre_down || coast_down || code_down) ? -2'sd1 : 2'sd0;
  end

  // The move is registered before the rate's adder, because the DTL step
  // comes from the falling edge and its path through the adder would have
  // half a word.
  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      moved_word      <= 2'sd0;
      transition_word <= 1'b0;
    end else begin
      moved_word      <= following ? moved : 2'sd0;
      transition_word <= transition;
    end

  // The rate decays only in words with a transition, the words in which the
  // coast steps, so a gap in the data neither drains it nor halves the coast.
  // A centring step in a word without a transition still counts as a move.
  // The phase stays within a code and two rates, under 2^21.
  assign rate_sum = 18'(drift_rate) + (18'(moved_word) <<< 11)
                  - (transition_word ? 18'(drift_rate >>> 9) : 18'sd0);

  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      drift_rate  <= '0;
      drift_phase <= '0;
    end else if (!following) begin
      drift_rate  <= '0;
      drift_phase <= '0;
    end else begin
      if (transition_word || moved_word != 2'sd0) begin
        if (rate_sum > RATE_MAX)       drift_rate <=  17'(RATE_MAX);
        else if (rate_sum < -RATE_MAX) drift_rate <= -17'(RATE_MAX);
        else                           drift_rate <=  17'(rate_sum);
      end
      if (transition)
        drift_phase <= drift_phase + 22'(drift_rate) - (coast_up ? DRIFT_CODE : 22'sd0) + (coast_down ? DRIFT_CODE : 22'sd0);
    end

  // L and R follow D and their offsets a word later
  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      code_d <= '0;
      code_l <= '0;
      code_r <= '0;
    end else begin
      code_d <= code_d_next;
      code_l <= code_d - 7'(left);
      code_r <= code_d + 7'(right);
    end

  rotator_decoder u_dec_d (.clk(clk160), .rst_n(rst160_n), .base(code_base), .up(code_up),
                           .down(code_down), .code(applied_d), .controls(rot_d));
  rotator_decoder u_dec_l (.clk(clk160), .rst_n(rst160_n), .base(code_l), .up(1'b0),
                           .down(1'b0), .code(applied_l), .controls(rot_l));
  rotator_decoder u_dec_r (.clk(clk160), .rst_n(rst160_n), .base(code_r), .up(1'b0),
                           .down(1'b0), .code(applied_r), .controls(rot_r));

  // ---------------------------------------------------------------------------
  // Words to the group
  // ---------------------------------------------------------------------------
  word_rotate u_rotate (
    .clk     (clk160),
    .rst_n   (rst160_n),
    .clear   (in_reset),
    .search  (in_align),
    .word    (word_now),
    .rotated (word),
    .found   (marker_found)
  );

  // ---------------------------------------------------------------------------
  // Status
  // ---------------------------------------------------------------------------
  // Acquisition counts as locked after three reversals of the step direction.
  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      last_up    <= 1'b0;
      stepped    <= 1'b0;
      reversals  <= '0;
      acq_locked <= 1'b0;
    end else if (in_reset) begin
      last_up    <= 1'b0;
      stepped    <= 1'b0;
      reversals  <= '0;
      acq_locked <= 1'b0;
    end else if (step_up || step_down) begin
      stepped <= 1'b1;
      last_up <= step_up;
      if (stepped && last_up != step_up) begin
        if (reversals == 2'd2) acq_locked <= 1'b1;
        else                   reversals  <= reversals + 2'd1;
      end
    end

  assign width = 6'(left) + 6'(right);

  always_ff @(posedge clk160 or negedge rst160_n)
    if (!rst160_n) begin
      search_done <= 1'b0;
      centred     <= 1'b0;
      narrow      <= 1'b0;
      code_gray   <= '0;
      left_gray   <= '0;
      right_gray  <= '0;
    end else begin
      search_done <= found_left && found_right && width >= 6'd8;
      centred     <= etl_centred;
      narrow      <= !in_reset && mode != MODE_ACQ && mode != MODE_SEARCH && width < 6'd8;
      code_gray   <= to_gray(code_d_next);
      left_gray   <= 5'(to_gray(7'(left)));
      right_gray  <= 5'(to_gray(7'(right)));
    end

endmodule
