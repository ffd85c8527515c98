// ============================================================================
// word_rotate.sv : 16-position word rotation and marker search
// ============================================================================

// The stream of words is cut at a fixed rotation, and the rotated word goes
// straight into the FIFO slots. While searching, a rotation
// that does not give the marker is advanced by one bit, and four markers in a
// row lock it. The marker has 16 distinct rotations, so only one marker_hits.
module word_rotate (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        search,
  input  logic [15:0] word,
  output logic [15:0] rotated,
  output logic        found
);

  import apaeyetrack_pkg::*;

  logic [15:0] previous;
  logic [31:0] stream;
  logic [3:0]  rotation;
  logic [1:0]  marker_hits;
  logic        settle;

  // Bit j of the output is stream bit j + rotation + 1, earliest bits low.
  // Shifts of 1 to 16 leave less than a word between the last bit of the
  // output and the edge that writes it, so the group sees the frame of every
  // bit within one word and the FIFOs hold it without overflow.
  always_comb begin
    stream  = {word, previous};
    rotated = 16'(stream >> (5'(rotation) + 5'd1));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) previous <= '0;
    else        previous <= word;

  // marker search, one decision every other word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rotation <= '0;
      marker_hits  <= '0;
      settle   <= 1'b1;
      found    <= 1'b0;
    end else if (clear) begin
      rotation <= '0;
      marker_hits  <= '0;
      settle   <= 1'b1;
      found    <= 1'b0;
    end else if (search && !found) begin
      settle <= !settle;
      if (!settle) begin
        if (rotated != MARKER) begin
          rotation <= rotation + 4'd1;
          marker_hits  <= '0;
        end else if (marker_hits == 2'd3) begin
          found <= 1'b1;
        end else begin
          marker_hits <= marker_hits + 2'd1;
        end
      end
    end

endmodule
