// ============================================================================
// phase_detector.sv : majority vote of the four edge samples
// ============================================================================

// An edge sample that still equals the bit before its transition means the
// clock is early, and the vote asks for a later code (+1). The vote is taken
// on the rising edge of the word clock, where d_half holds bits 8 to 15 and
// e the edges of bits 8 to 12, which the edge retimer moved half a word
// before.
module phase_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [4:0]        data,
  input  logic [3:0]        edges,
  output logic signed [1:0] vote,
  output logic              transition
);

  logic [3:0] crossing;
  logic [3:0] early;
  logic [3:0] late;
  logic [2:0] early_count;
  logic [2:0] late_count;

  // votes of one cycle
  always_comb begin
    crossing    = data[3:0] ^ data[4:1];
    early       = crossing & ~(edges ^ data[3:0]);
    late        = crossing &  (edges ^ data[3:0]);
    early_count = 3'(early[0]) + 3'(early[1]) + 3'(early[2]) + 3'(early[3]);
    late_count  = 3'(late[0])  + 3'(late[1])  + 3'(late[2])  + 3'(late[3]);
  end

  // majority
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vote       <= 2'sd0;
      transition <= 1'b0;
    end else begin
      transition <= |crossing;
      if (early_count > late_count)      vote <= 2'sd1;
      else if (late_count > early_count) vote <= -2'sd1;
      else                               vote <= 2'sd0;
    end

endmodule
