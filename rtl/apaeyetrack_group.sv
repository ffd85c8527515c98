// ============================================================================
// apaeyetrack_group.sv : logic of the 16-bit read-data group
// ============================================================================

// The group clock is the recovered 160 MHz clock of bit 0. Rotator controls
// of each bit are {t[30:0], par, sa, sb}.
module apaeyetrack_group (
  input  logic [15:0]       clk320_i,
  input  logic [15:0]       clk160_i,
  input  logic [15:0][7:0]  d_half,
  input  logic [15:0][3:0]  e,
  input  logic [15:0]       l,
  input  logic [15:0]       r,
  input  logic              rst_n,

  output logic [15:0][33:0] rot_d,
  output logic [15:0][33:0] rot_l,
  output logic [15:0][33:0] rot_r,

  output logic              train_marker,
  output logic [255:0]      rd_data,
  output logic              rd_valid,

  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [11:0]       paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  output logic              train_done,
  output logic              train_fail
);

  import apaeyetrack_pkg::*;

  logic              clk;
  logic              group_rst_n;

  logic              train_enable;
  logic              restart;
  logic              dtl_enable;
  logic              etl_enable;
  logic              clear_errors;
  logic [1:0]        gain_p;
  logic [1:0]        gain_i;
  logic [5:0]        threshold;
  logic [12:0]       timeout_acq;
  logic [12:0]       timeout_search;
  logic [12:0]       timeout_centre;
  logic [12:0]       timeout_align;
  logic [6:0]        override_code;
  logic              override_force;
  logic [15:0]       override_mask;
  logic [15:0]       force_bits;

  logic [2:0]        mode;
  logic [2:0]        state;
  logic              frame_wait;
  logic [15:0]       flags;
  logic              aligned;

  logic [15:0]       word_rst_n;
  logic [15:0][15:0] bit_word;
  logic [15:0]       fifo_empty;
  logic [15:0][15:0] fifo_word;
  logic [15:0]       pop;
  logic [15:0]       showing_frame;
  logic [15:0]       missed;
  logic              drain;

  logic [15:0]       bit_acq_locked;
  logic [15:0]       bit_search_done;
  logic [15:0]       bit_centred;
  logic [15:0]       bit_marker_found;
  logic [15:0]       bit_narrow;
  logic [15:0][6:0]  bit_code_gray;
  logic [15:0][4:0]  bit_left_gray;
  logic [15:0][4:0]  bit_right_gray;

  logic [15:0]       acq_locked;
  logic [15:0]       search_done;
  logic [15:0]       centred;
  logic [15:0]       marker_found;
  logic [15:0]       narrow;
  logic [15:0][6:0]  code_gray;
  logic [15:0][4:0]  left_gray;
  logic [15:0][4:0]  right_gray;
  logic [15:0][7:0]  errors;

  assign clk = clk160_i[0];

  reset_sync u_group_rst (.clk(clk), .rst_n, .rst_sync_n(group_rst_n));

  // Force and mask are written in one word, so their AND is registered before
  // the bits synchronise it, or a glitch of the gate could be caught as a force.
  always_ff @(posedge clk or negedge group_rst_n)
    if (!group_rst_n) force_bits <= '0;
    else              force_bits <= {16{override_force}} & override_mask;

  // ---------------------------------------------------------------------------
  // Bits
  // ---------------------------------------------------------------------------
  for (genvar b = 0; b < 16; b++) begin : g_bit
    rx_bit u_bit (
      .clk320           (clk320_i[b]),
      .clk160           (clk160_i[b]),
      .rst_n            (rst_n),
      .d_half           (d_half[b]),
      .e                (e[b]),
      .l                (l[b]),
      .r                (r[b]),
      .rot_d            (rot_d[b]),
      .rot_l            (rot_l[b]),
      .rot_r            (rot_r[b]),
      .mode_group       (mode),
      .gain_p_group     (gain_p),
      .gain_i_group     (gain_i),
      .threshold_group  (threshold),
      .dtl_enable_group (dtl_enable),
      .etl_enable_group (etl_enable),
      .force_group      (force_bits[b]),
      .start_group      (override_mask[b]),
      .code_group       (override_code),
      .hold_group       (flags[b]),
      .word_rst_n       (word_rst_n[b]),
      .word             (bit_word[b]),
      .acq_locked       (bit_acq_locked[b]),
      .search_done      (bit_search_done[b]),
      .centred          (bit_centred[b]),
      .marker_found     (bit_marker_found[b]),
      .narrow           (bit_narrow[b]),
      .code_gray        (bit_code_gray[b]),
      .left_gray        (bit_left_gray[b]),
      .right_gray       (bit_right_gray[b])
    );

    word_fifo u_fifo (
      .write_clk   (clk160_i[b]),
      .write_rst_n (word_rst_n[b]),
      .write_word  (bit_word[b]),
      .read_clk    (clk),
      .read_rst_n  (group_rst_n),
      .pop         (pop[b]),
      .drop        (drain),
      .empty       (fifo_empty[b]),
      .read_word   (fifo_word[b])
    );

    sync_bus #(.WIDTH(22)) u_status (
      .clk   (clk),
      .rst_n (group_rst_n),
      .d     ({bit_acq_locked[b], bit_search_done[b], bit_centred[b], bit_marker_found[b],
               bit_narrow[b], bit_code_gray[b], bit_left_gray[b], bit_right_gray[b]}),
      .q     ({acq_locked[b], search_done[b], centred[b], marker_found[b],
               narrow[b], code_gray[b], left_gray[b], right_gray[b]})
    );

    prbs7_check #(.SEED(7'(b + 1))) u_check (
      .clk          (clk),
      .rst_n        (group_rst_n),
      .restart      (!aligned),
      .clear_errors (clear_errors),
      .valid        (rd_valid && !flags[b]),
      .word         (fifo_word[b]),
      .errors       (errors[b])
    );

    assign rd_data[16*b +: 16] = fifo_word[b];
  end

  // ---------------------------------------------------------------------------
  // Training and alignment
  // ---------------------------------------------------------------------------
  training_sequencer u_sequencer (
    .clk            (clk),
    .rst_n          (group_rst_n),
    .train_enable   (train_enable),
    .restart        (restart),
    .timeout_acq    (timeout_acq),
    .timeout_search (timeout_search),
    .timeout_centre (timeout_centre),
    .timeout_align  (timeout_align),
    .acq_locked     (acq_locked),
    .search_done    (search_done),
    .centred        (centred),
    .marker_found   (marker_found),
    .narrow         (narrow),
    .showing_frame  (showing_frame),
    .aligned        (aligned),
    .missed         (missed),
    .mode           (mode),
    .state          (state),
    .frame_wait     (frame_wait),
    .train_marker   (train_marker),
    .flags          (flags),
    .train_done     (train_done),
    .train_fail     (train_fail)
  );

  // FIFO fills settle before the frame is awaited
  assign drain = !frame_wait && !aligned;

  word_align u_align (
    .clk           (clk),
    .rst_n         (group_rst_n),
    .clear         (state == 3'd0),
    .frame_wait    (frame_wait),
    .included      (~flags),
    .empty         (fifo_empty),
    .words         (fifo_word),
    .pop           (pop),
    .showing_frame (showing_frame),
    .missed        (missed),
    .aligned       (aligned),
    .rd_valid      (rd_valid)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  apb_registers u_registers (
    .clk            (clk),
    .rst_n          (group_rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .train_enable   (train_enable),
    .restart        (restart),
    .dtl_enable     (dtl_enable),
    .etl_enable     (etl_enable),
    .clear_errors   (clear_errors),
    .gain_p         (gain_p),
    .gain_i         (gain_i),
    .threshold      (threshold),
    .timeout_acq    (timeout_acq),
    .timeout_search (timeout_search),
    .timeout_centre (timeout_centre),
    .timeout_align  (timeout_align),
    .override_code  (override_code),
    .override_force (override_force),
    .override_mask  (override_mask),
    .state          (state),
    .train_done     (train_done),
    .train_fail     (train_fail),
    .aligned        (aligned),
    .train_marker   (train_marker),
    .flags          (flags),
    .acq_locked     (acq_locked),
    .search_done    (search_done),
    .centred        (centred),
    .marker_found   (marker_found),
    .narrow         (narrow),
    .code_gray      (code_gray),
    .left_gray      (left_gray),
    .right_gray     (right_gray),
    .errors         (errors)
  );

endmodule
