// ============================================================================
// mode_steps.sv : training sequencer walked through every state once
// ============================================================================

`timescale 1ps/1ps

module mode_steps;

  logic        clk;
  logic        rst_n;
  logic        restart;
  logic [2:0]  mode;
  logic [2:0]  state;
  logic        frame_wait;
  logic        train_marker;
  logic [15:0] flags;
  logic        train_done;
  logic        train_fail;

  // every bit finishes each state at once, so each state lasts a word
  training_sequencer u_sequencer (
    .clk            (clk),
    .rst_n          (rst_n),
    .train_enable   (1'b1),
    .restart        (restart),
    .timeout_acq    (13'd64),
    .timeout_search (13'd64),
    .timeout_centre (13'd64),
    .timeout_align  (13'd64),
    .acq_locked     ('1),
    .search_done    ('1),
    .centred        ('1),
    .marker_found   ('1),
    .narrow         ('0),
    .showing_frame  ('1),
    .aligned        (1'b1),
    .missed         ('0),
    .mode           (mode),
    .state          (state),
    .frame_wait     (frame_wait),
    .train_marker   (train_marker),
    .flags          (flags),
    .train_done     (train_done),
    .train_fail     (train_fail)
  );

  initial begin
    clk = 1'b0;
    forever #3125 clk = !clk;
  end

  // mode and state just before each rising edge
  initial begin
    rst_n   = 1'b0;
    restart = 1'b0;
    #10000 rst_n = 1'b1;
    repeat (80) begin
      @(negedge clk);
      $display("word state %0d mode %b", state, mode);
    end
    $finish;
  end

endmodule
