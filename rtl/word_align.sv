// ============================================================================
// word_align.sv : read-pointer alignment of the word FIFOs on the frame word
// ============================================================================

// While the frame is awaited, a FIFO that shows the frame word is not read
// until every included bit shows it in the same cycle. From then on the
// included FIFOs are read together, and flagged bits are read on their own
// so their FIFOs never fill.
module word_align (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             frame_wait,
  input  logic [15:0]      included,
  input  logic [15:0]      empty,
  input  logic [15:0][15:0] words,
  output logic [15:0]      pop,
  output logic [15:0]      showing_frame,
  output logic             aligned,
  output logic             rd_valid
);

  import apaeyetrack_pkg::*;

  logic all_frame;
  logic all_ready;
  logic release_all;

  always_comb begin
    for (int b = 0; b < 16; b++) showing_frame[b] = words[b] == FRAME;
    all_frame   = (showing_frame | ~included) == '1;
    all_ready   = (~empty | ~included) == '1;
    release_all = aligned ? all_ready : (frame_wait && all_frame && all_ready);
    for (int b = 0; b < 16; b++) begin
      if (!included[b])    pop[b] = 1'b1;
      else if (aligned)   pop[b] = release_all;
      else if (frame_wait) pop[b] = release_all || !showing_frame[b];
      else                pop[b] = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      aligned  <= 1'b0;
      rd_valid <= 1'b0;
    end else if (clear) begin
      aligned  <= 1'b0;
      rd_valid <= 1'b0;
    end else begin
      if (release_all) aligned <= 1'b1;
      rd_valid <= release_all;
    end

endmodule
