// ============================================================================
// reset_test.sv : unknown outputs after reset, random divider phases
// ============================================================================

`timescale 1ps/1ps

module reset_test;

  localparam int WORD_PS = 6250;
  localparam int TIMEOUT = 48;

  logic [15:0]       clk320;
  logic [15:0]       clk160;
  logic [15:0][7:0]  d_half;
  logic [15:0][3:0]  e;
  logic [15:0]       l;
  logic [15:0]       r;
  logic              rst_n;
  logic [543:0]      rot_d;
  logic [543:0]      rot_l;
  logic [543:0]      rot_r;
  logic              train_marker;
  logic [255:0]      rd_data;
  logic              rd_valid;
  logic              psel;
  logic              penable;
  logic              pwrite;
  logic [11:0]       paddr;
  logic [31:0]       pwdata;
  logic [31:0]       prdata;
  logic              pready;
  logic              pslverr;
  logic              train_done;
  logic              train_fail;

  integer      seed;
  integer      state;
  int          phase [16];
  int          release_ps;

  apaeyetrack_group dut (
    .clk320_i (clk320), .clk160_i (clk160), .d_half, .e, .l, .r, .rst_n,
    .rot_d, .rot_l, .rot_r, .train_marker, .rd_data, .rd_valid,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .train_done, .train_fail
  );

  // ---------------------------------------------------------------------------
  // Divider phases and clocks
  // ---------------------------------------------------------------------------
  // A divider starts in any of the four 640 MHz cycles of its word, and the
  // rotator code adds a fraction of a cycle.
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state = seed;
    for (int b = 0; b < 16; b++)
      phase[b] = 1562 * ($unsigned($random(state)) % 4) + ($unsigned($random(state)) % 1562);
    release_ps = 20 * WORD_PS + ($unsigned($random(state)) % WORD_PS);
  end

  for (genvar b = 0; b < 16; b++) begin : g_clock
    initial begin
      clk320[b] = 1'b0;
      clk160[b] = 1'b0;
      #1;
      #(phase[b]);
      forever begin
        clk320[b] = 1'b1; clk160[b] = 1'b1; #1562;
        clk320[b] = 1'b0;                   #1563;
        clk320[b] = 1'b1; clk160[b] = 1'b0; #1562;
        clk320[b] = 1'b0;                   #1563;
      end
    end

    // random read data in each bit's own clocks
    always @(posedge clk320[b]) d_half[b] <= 8'($random(state));
    always @(posedge clk160[b]) begin
      e[b] <= 4'($random(state));
      l[b] <= 1'($random(state));
      r[b] <= 1'($random(state));
    end
  end

  // ---------------------------------------------------------------------------
  // APB write on the group clock
  // ---------------------------------------------------------------------------
  task automatic apb_write(input logic [11:0] address, input logic [31:0] data);
    @(negedge clk160[0]);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk160[0]);
    penable = 1'b1;
    @(negedge clk160[0]);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Reset, then count unknown output bits every word
  // ---------------------------------------------------------------------------
  // Random samples train no bit, so every state ends on its time-out. Short
  // time-outs bring the end of training into the words that are watched.
  logic [543:0]      unknown_d, unknown_l, unknown_r;
  logic [255:0]      unknown_data;
  logic [31:0]       unknown_prdata;
  logic [5:0]        unknown_single;
  int                count;
  int                word;
  int                done_word;

  initial begin
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    unknown_d      = '0;
    unknown_l      = '0;
    unknown_r      = '0;
    unknown_data   = '0;
    unknown_prdata = '0;
    unknown_single = '0;
    done_word      = -1;
    word           = 0;
    #(release_ps);
    rst_n = 1'b1;
    #(8 * WORD_PS);

    // short time-outs
    for (int address = 12'h00C; address <= 12'h018; address += 4)
      apb_write(12'(address), TIMEOUT);

    repeat (512) begin
      #(WORD_PS);
      word++;
      if (train_done === 1'b1 && done_word < 0) done_word = word;
      for (int i = 0; i < 544; i++) begin
        if ($isunknown(rot_d[i])) unknown_d[i] = 1'b1;
        if ($isunknown(rot_l[i])) unknown_l[i] = 1'b1;
        if ($isunknown(rot_r[i])) unknown_r[i] = 1'b1;
      end
      for (int i = 0; i < 256; i++) if ($isunknown(rd_data[i])) unknown_data[i] = 1'b1;
      for (int i = 0; i < 32; i++)  if ($isunknown(prdata[i]))  unknown_prdata[i] = 1'b1;
      if ($isunknown(train_marker)) unknown_single[0] = 1'b1;
      if ($isunknown(rd_valid))     unknown_single[1] = 1'b1;
      if ($isunknown(pready))       unknown_single[2] = 1'b1;
      if ($isunknown(pslverr))      unknown_single[3] = 1'b1;
      if ($isunknown(train_done))   unknown_single[4] = 1'b1;
      if ($isunknown(train_fail))   unknown_single[5] = 1'b1;
    end
    count = $countones(unknown_d) + $countones(unknown_l) + $countones(unknown_r)
          + $countones(unknown_data) + $countones(unknown_prdata) + $countones(unknown_single);
    $display("seed %0d: release at %0d ps, unknown output bits %0d, training done at word %0d",
             seed, release_ps, count, done_word);
    $display("unknown_outputs = %0d", count);
    $display("train_done_word = %0d", done_word);
    $finish;
  end

endmodule
