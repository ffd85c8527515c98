// ============================================================================
// word_align.sv : read-pointer alignment of the word FIFOs on the frame word
// ============================================================================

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
  output logic [15:0]      missed,
  output logic             aligned,
  output logic             rd_valid
);

  import apaeyetrack_pkg::*;

  logic [15:0] framed;
  logic [15:0] released;
  logic [1:0]  frame_age;
  logic        any_frame;
  logic        all_frame;
  logic        frame_due;
  logic        released_ready;
  logic        release_all;

  always_comb begin
    for (int b = 0; b < 16; b++) showing_frame[b] = words[b] == FRAME;
    framed         = showing_frame & included;
    any_frame      = framed != '0;
    all_frame      = framed == included;
    // two more group words after the first frame word, then the framed bits
    // go together and the rest are missed, so a lost frame word costs one bit
    frame_due      = frame_wait && any_frame && (all_frame || frame_age == 2'd2);
    released       = aligned ? included : framed;
    released_ready = (~empty | ~released) == '1;
    release_all    = aligned ? released_ready : (frame_due && released_ready);
    missed         = (!aligned && release_all) ? included & ~framed : '0;
    for (int b = 0; b < 16; b++) begin
      if (!included[b])    pop[b] = 1'b1;  // flagged FIFOs never fill
      else if (aligned)    pop[b] = release_all;
      else if (frame_wait) pop[b] = release_all || !showing_frame[b];  // hold on the frame word
      else                 pop[b] = 1'b1;
    end
  end

  // group words since the first frame word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                              frame_age <= '0;
    else if (!frame_wait || aligned)         frame_age <= '0;
    else if (any_frame && frame_age != 2'd2) frame_age <= frame_age + 2'd1;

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
