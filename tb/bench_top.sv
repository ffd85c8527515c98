// ============================================================================
// bench_top.sv : clocks and word staging around the logic for cocotb
// ============================================================================

`timescale 1ps/1ps

module bench_top;

  localparam int WORD_PS = 6250;

  logic [15:0]       clk320;
  logic [15:0]       clk160;
  logic              tick;
  logic              rst_n;

  // samples of one word per bit, written by the bench once a word
  logic [15:0][15:0] stage_d;
  logic [15:0][3:0]  stage_e;
  logic [15:0]       stage_l;
  logic [15:0]       stage_r;

  logic [15:0][15:0] held_d;
  logic [15:0][3:0]  held_e;
  logic [15:0]       held_l;
  logic [15:0]       held_r;
  logic [15:0][7:0]  d_half;
  logic [15:0][3:0]  e;
  logic [15:0]       l;
  logic [15:0]       r;

  logic [15:0][33:0] rot_d;
  logic [15:0][33:0] rot_l;
  logic [15:0][33:0] rot_r;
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

  int phase [16];
  int tick_phase;

  apaeyetrack_group dut (
    .clk320_i (clk320), .clk160_i (clk160), .d_half, .e, .l, .r, .rst_n,
    .rot_d, .rot_l, .rot_r, .train_marker, .rd_data, .rd_valid,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .train_done, .train_fail
  );

  // ---------------------------------------------------------------------------
  // Phases from the runner
  // ---------------------------------------------------------------------------
  initial begin
    for (int b = 0; b < 16; b++) begin
      string name;
      int    value;
      name = $sformatf("phase%0d=%%d", b);
      if (!$value$plusargs(name, value)) value = 0;
      phase[b] = value;
    end
    if (!$value$plusargs("tick=%d", tick_phase)) tick_phase = 3000;
  end

  initial begin
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    stage_d = '0;
    stage_e = '0;
    stage_l = '0;
    stage_r = '0;
  end

  // ---------------------------------------------------------------------------
  // Bit clocks and the retimers' outputs
  // ---------------------------------------------------------------------------
  // The samples of a word go out from the bit's next rising edge as the
  // retimers give them: d_half moves a clock-to-output after each falling
  // edge of clk320 (bits 0 to 7, then 8 to 15), and e, l and r after the
  // falling edge of clk160, holding the samples of bits 8 to 12.
  localparam int CLOCK_TO_Q_PS = 290;

  for (genvar b = 0; b < 16; b++) begin : g_clock
    initial begin
      clk320[b] = 1'b0;
      clk160[b] = 1'b0;
      held_d[b] = '0;
      d_half[b] = '0;
      e[b]      = '0;
      l[b]      = 1'b0;
      r[b]      = 1'b0;
      #(phase[b] + 1);
      forever begin
        clk320[b] = 1'b1;
        clk160[b] = 1'b1;
        held_d[b] = stage_d[b];
        held_e[b] = stage_e[b];
        held_l[b] = stage_l[b];
        held_r[b] = stage_r[b];
        #1562 clk320[b] = 1'b0;
        #(CLOCK_TO_Q_PS) d_half[b] = held_d[b][7:0];
        #(1563 - CLOCK_TO_Q_PS) clk320[b] = 1'b1;
        clk160[b] = 1'b0;
        #(CLOCK_TO_Q_PS);
        e[b] = held_e[b];
        l[b] = held_l[b];
        r[b] = held_r[b];
        #(1562 - CLOCK_TO_Q_PS) clk320[b] = 1'b0;
        #(CLOCK_TO_Q_PS) d_half[b] = held_d[b][15:8];
        #(1563 - CLOCK_TO_Q_PS);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Word tick of the bench, away from every bit edge
  // ---------------------------------------------------------------------------
  initial begin
    tick = 1'b0;
    #(tick_phase + 1);
    forever begin
      tick = 1'b1;
      #(WORD_PS / 2) tick = 1'b0;
      #(WORD_PS / 2);
    end
  end

endmodule
